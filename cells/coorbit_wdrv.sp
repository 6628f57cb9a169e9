* Coorbit write bitline driver

.subckt coorbit_wdrv DQ WREN WBL WBLB VDD VSS

* local complements
XMPE WRENB WREN VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ small, WREN is shared by 16 columns
XMNE WRENB WREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum
XMPD DQB DQ VDD VDD sg13_lv_pmos w=0.30u l=0.13u       $ only drives the WBL gate pair
XMND DQB DQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u       $ minimum

* WBL = nor(DQB, WRENB)
XMP1 P1 WRENB VDD VDD sg13_lv_pmos w=0.50u l=0.13u     $ series pair charges 23 fF in about 0.3 ns, far inside WREN; 0.8 um cost 1.4 uW of the power row
XMP2 WBL DQB P1 VDD sg13_lv_pmos w=0.50u l=0.13u       $ same as MP1
XMN1 WBL WRENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u    $ holds WBL at VSS outside WREN
XMN2 WBL DQB VSS VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN1

* WBLB = nor(DQ, WRENB)
XMP3 P3 WRENB VDD VDD sg13_lv_pmos w=0.50u l=0.13u     $ same as MP1
XMP4 WBLB DQ P3 VDD sg13_lv_pmos w=0.50u l=0.13u       $ same as MP1
XMN3 WBLB WRENB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ same as MN1
XMN4 WBLB DQ VSS VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN1

.ends coorbit_wdrv
