* Coorbit control and input latches

.subckt coorbit_ctrl CLK A0 A1 A2 A3 WE RET DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDEN WREN PRE_B LAT VDD VSS params: wire_ck=wire_not_given wire_ckb=wire_not_given wire_den=wire_not_given wire_denb=wire_not_given

* clock pair
XMPC1 CKB CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u      $ CKB rising is not critical
XMNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u      $ CKB falling starts ACC, about 7 fF on CKB
XMPC2 CK CKB VDD VDD sg13_lv_pmos w=0.60u l=0.13u       $ about 5 fF on CK
XMNC2 CK CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ half the PMOS width

* address and WE latches, transparent while CLK is low
XLA0 A0 CKB CK AQ0 VDD VSS coorbit_latch
XLA1 A1 CKB CK AQ1 VDD VSS coorbit_latch
XLA2 A2 CKB CK AQ2 VDD VSS coorbit_latch
XLA3 A3 CKB CK AQ3 VDD VSS coorbit_latch
XLWE WE CKB CK WEQ VDD VSS coorbit_latch

* DIN latch enable
* DEN waits for TXB to reset after the falling edge, so a late WE from the previous write
* cannot open the DIN latches in a read cycle.
XMPE0 WEB WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u       $ minimum pair on the WE input
XMNE0 WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ minimum
XMPE1 EP1 WEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u      $ series triple, DEN rising is not critical
XMPE2 EP2 TXB EP1 VDD sg13_lv_pmos w=0.60u l=0.13u      $ same as MPE1
XMPE3 DEN CK EP2 VDD sg13_lv_pmos w=0.60u l=0.13u       $ same as MPE1
XMNE1 DEN CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ closes the DIN latches at the rising edge
XMNE2 DEN TXB VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum
XMNE3 DEN WEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum
XMPE4 DENB DEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u     $ 16 minimum PMOS gates, about 6 fF
XMNE4 DENB DEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ DENB falling opens the latches, not critical

* DIN latches, transparent while DEN is high
XLDIN0 DIN0 DEN DENB DQ0 VDD VSS coorbit_latch
XLDIN1 DIN1 DEN DENB DQ1 VDD VSS coorbit_latch
XLDIN2 DIN2 DEN DENB DQ2 VDD VSS coorbit_latch
XLDIN3 DIN3 DEN DENB DQ3 VDD VSS coorbit_latch
XLDIN4 DIN4 DEN DENB DQ4 VDD VSS coorbit_latch
XLDIN5 DIN5 DEN DENB DQ5 VDD VSS coorbit_latch
XLDIN6 DIN6 DEN DENB DQ6 VDD VSS coorbit_latch
XLDIN7 DIN7 DEN DENB DQ7 VDD VSS coorbit_latch
XLDIN8 DIN8 DEN DENB DQ8 VDD VSS coorbit_latch
XLDIN9 DIN9 DEN DENB DQ9 VDD VSS coorbit_latch
XLDIN10 DIN10 DEN DENB DQ10 VDD VSS coorbit_latch
XLDIN11 DIN11 DEN DENB DQ11 VDD VSS coorbit_latch
XLDIN12 DIN12 DEN DENB DQ12 VDD VSS coorbit_latch
XLDIN13 DIN13 DEN DENB DQ13 VDD VSS coorbit_latch
XLDIN14 DIN14 DEN DENB DQ14 VDD VSS coorbit_latch
XLDIN15 DIN15 DEN DENB DQ15 VDD VSS coorbit_latch

* access timer
* TX is reset high while CLK is low and runs down through the discharge chain after the
* rising edge. ACC ends when TXB rises, so a clock held high still ends the access. The
* timer has no snap device on TX. With one, whole-macro transients stopped with "timestep
* too small" 2 to 3.2 ns after a rising edge, as TX crossed the trip point of TXB.
* The discharge path is 7 um of channel drawn as seven 1 um devices in series. As one 7 um
* device, the quasi-static model pumped TX up to 0.5 V above VDD at each rising edge and TM
* below ground, and the whole-macro transients stopped as TX came back through VDD.
XMPR TX CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u         $ resets TX early in the low phase
XMNS TM CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u         $ switch, strong against the chain
XMTC1 TX VDD TC1 VSS sg13_lv_nmos w=0.15u l=1.00u       $ 7 um in all sets the discharge current
XMTC2 TC1 VDD TC2 VSS sg13_lv_nmos w=0.15u l=1.00u      $ 1 um a segment keeps each one quasi-static
XMTC3 TC2 VDD TC3 VSS sg13_lv_nmos w=0.15u l=1.00u      $ same as MTC2
XMTC4 TC3 VDD TC4 VSS sg13_lv_nmos w=0.15u l=1.00u      $ same as MTC2
XMTC5 TC4 VDD TC5 VSS sg13_lv_nmos w=0.15u l=1.00u      $ same as MTC2
XMTC6 TC5 VDD TC6 VSS sg13_lv_nmos w=0.15u l=1.00u      $ same as MTC2
XMTC7 TC6 VDD TM VSS sg13_lv_nmos w=0.15u l=1.00u       $ same as MTC2
XMCX VSS TX VSS VSS sg13_lv_nmos w=0.60u l=0.60u        $ gate capacitance sets the pulse width with the chain
XMPX TXB TX VDD VDD sg13_lv_pmos w=0.30u l=0.13u        $ strong against MNX for a high trip point
XMNX TXB TX VSS VSS sg13_lv_nmos w=0.15u l=0.50u        $ long, limits the crowbar current of the slow ramp

* ACC = nor(CKB, TXB)
XMPA1 AP TXB VDD VDD sg13_lv_pmos w=1.80u l=0.13u       $ series pair, about 14 fF on ACC
XMPA2 ACC CKB AP VDD sg13_lv_pmos w=1.80u l=0.13u       $ late input next to the output
XMNA1 ACC CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u      $ ACC falling is not critical
XMNA2 ACC TXB VSS VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MNA1

* captured WE and RET
XMPW WEQB WEQ VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ drives one gate pair
XMNW WEQB WEQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum
XMPR1 RP RET VDD VDD sg13_lv_pmos w=0.60u l=0.13u       $ series pair, RDOK drives three gates
XMPR2 RDOK WEQ RP VDD sg13_lv_pmos w=0.60u l=0.13u      $ same as MPR1
XMNR1 RDOK RET VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ RET pulls RDOK low at once
XMNR2 RDOK WEQ VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ same as MNR1
XMPW1 WP RET VDD VDD sg13_lv_pmos w=0.30u l=0.13u       $ series pair, WROK drives one gate
XMPW2 WROK WEQB WP VDD sg13_lv_pmos w=0.30u l=0.13u     $ same as MPW1
XMNW1 WROK RET VSS VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum
XMNW2 WROK WEQB VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum

* LAT = ACC and RDOK
XMPL1 LATB ACC VDD VDD sg13_lv_pmos w=0.45u l=0.13u     $ closes the output latches, sharp enough to limit the driver crowbar
XMPL2 LATB RDOK VDD VDD sg13_lv_pmos w=0.45u l=0.13u    $ same as MPL1
XMNL1 LATB ACC LN VSS sg13_lv_nmos w=0.60u l=0.13u      $ series pair drives the LAT driver
XMNL2 LN RDOK VSS VSS sg13_lv_nmos w=0.60u l=0.13u      $ same as MNL1
XMPL3 LAT LATB VDD VDD sg13_lv_pmos w=1.20u l=0.13u     $ LAT rising is not critical
XMNL3 LAT LATB VSS VSS sg13_lv_nmos w=1.00u l=0.13u     $ 16 sense latches and wire, about 50 fF

* RDEN = (ACC or LAT) and RDOK, so RDEN cannot fall before LAT
XMPD1 DP ACC VDD VDD sg13_lv_pmos w=1.20u l=0.13u       $ series pair, a sharp RDEN fall speeds the RWL fall
XMPD2 RDENB LAT DP VDD sg13_lv_pmos w=1.20u l=0.13u     $ same as MPD1
XMPD3 RDENB RDOK VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ static input
XMND1 RDENB ACC DN VSS sg13_lv_nmos w=1.20u l=0.13u     $ on the CLK to RDEN path
XMND2 RDENB LAT DN VSS sg13_lv_nmos w=0.30u l=0.13u     $ only holds RDENB low after ACC falls
XMND3 DN RDOK VSS VSS sg13_lv_nmos w=1.20u l=0.13u      $ same as MND1
XMPD4 RDEN RDENB VDD VDD sg13_lv_pmos w=3.00u l=0.13u   $ decoder NAND gates and wire, about 40 fF, within 0.5 ns of CLK at ss
XMND4 RDEN RDENB VSS VSS sg13_lv_nmos w=1.00u l=0.13u   $ RDEN falling is not critical

* RDEN delayed for the precharge, covering the RWL fall in the decoder
XMPT1 RDX1 RDEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum pair, light tap on RDEN
XMNT1 RDX1 RDEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT2 RDX2 RDX1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT2 RDX2 RDX1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT3 RDX3 RDX2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT3 RDX3 RDX2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT4 RDX4 RDX3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT4 RDX4 RDX3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT5 RDX5 RDX4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT5 RDX5 RDX4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT6 RDX6 RDX5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT6 RDX6 RDX5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT7 RDX7 RDX6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT7 RDX7 RDX6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMPT8 RDX8 RDX7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMNT8 RDX8 RDX7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum

* PRE_B = (ACC or delayed RDEN) and RDOK, so the precharge restarts after the wordline falls
XMPP1 PP ACC VDD VDD sg13_lv_pmos w=0.60u l=0.13u       $ series pair, PRE_B falling only has to keep order
XMPP2 PREBB RDX8 PP VDD sg13_lv_pmos w=0.60u l=0.13u    $ same as MPP1
XMPP3 PREBB RDOK VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ static input
XMNP1 PREBB ACC PN VSS sg13_lv_nmos w=1.20u l=0.13u     $ as MND1, so PRE_B rises ahead of RDEN
XMNP2 PREBB RDX8 PN VSS sg13_lv_nmos w=0.30u l=0.13u    $ only holds PREBB low after ACC falls
XMNP3 PN RDOK VSS VSS sg13_lv_nmos w=1.20u l=0.13u      $ same as MNP1
XMPP4 PRE_B PREBB VDD VDD sg13_lv_pmos w=3.00u l=0.13u  $ as MPD4 on 30 fF (16 precharge gates and wire)
XMNP4 PRE_B PREBB VSS VSS sg13_lv_nmos w=0.60u l=0.13u  $ PRE_B falling is not critical

* WREN = ACC and WROK
XMPW3 WRENB ACC VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ small, WREN falling is not critical
XMPW4 WRENB WROK VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ same as MPW3
XMNW3 WRENB ACC WN VSS sg13_lv_nmos w=0.60u l=0.13u     $ series pair drives the WREN driver
XMNW4 WN WROK VSS VSS sg13_lv_nmos w=0.60u l=0.13u      $ same as MNW3
XMPW5 WREN WRENB VDD VDD sg13_lv_pmos w=2.00u l=0.13u   $ decoder gates, 16 write drivers and wire, about 46 fF
XMNW5 WREN WRENB VSS VSS sg13_lv_nmos w=1.00u l=0.13u   $ half the PMOS width

* wire on the clock pair and the DIN latch enables
* Every instance must give the values, from the macro's floorplan. The default is an undefined
* name, so an instance without them stops ngspice rather than running with no wire.
CWCK CK VSS {wire_ck}
CWCKB CKB VSS {wire_ckb}
CWDEN DEN VSS {wire_den}
CWDENB DENB VSS {wire_denb}

.ends coorbit_ctrl
