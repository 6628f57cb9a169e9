* Coorbit row decoder and wordline drivers

.subckt coorbit_decoder AQ0 AQ1 AQ2 AQ3 RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS params: wire_p0_0=wire_not_given wire_p0_1=wire_not_given wire_p0_2=wire_not_given wire_p0_3=wire_not_given wire_p1_0=wire_not_given wire_p1_1=wire_not_given wire_p1_2=wire_not_given wire_p1_3=wire_not_given

* address complements
XMPI0 AB0 AQ0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u        $ drives two predecode gates
XMNI0 AB0 AQ0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ minimum
XMPI1 AB1 AQ1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u        $ same as MPI0
XMNI1 AB1 AQ1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ same as MNI0
XMPI2 AB2 AQ2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u        $ same as MPI0
XMNI2 AB2 AQ2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ same as MNI0
XMPI3 AB3 AQ3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u        $ same as MPI0
XMNI3 AB3 AQ3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ same as MNI0

* predecode of A1 A0, line P0_k low when A1 A0 = k
XMP00A P0_0 AB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ four NOR gates and the line along the rows
XMP00B P0_0 AB0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN00A P0_0 AB1 Q00 VSS sg13_lv_nmos w=0.30u l=0.13u      $ series pair, as strong as one PMOS
XMN00B Q00 AB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP01A P0_1 AB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP01B P0_1 AQ0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN01A P0_1 AB1 Q01 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN01B Q01 AQ0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP02A P0_2 AQ1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP02B P0_2 AB0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN02A P0_2 AQ1 Q02 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN02B Q02 AB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP03A P0_3 AQ1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP03B P0_3 AQ0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN03A P0_3 AQ1 Q03 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN03B Q03 AQ0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A

* predecode of A3 A2, line P1_k low when A3 A2 = k
XMP10A P1_0 AB3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP10B P1_0 AB2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN10A P1_0 AB3 Q10 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN10B Q10 AB2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP11A P1_1 AB3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP11B P1_1 AQ2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN11A P1_1 AB3 Q11 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN11B Q11 AQ2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP12A P1_2 AQ3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP12B P1_2 AB2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN12A P1_2 AQ3 Q12 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN12B Q12 AB2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A
XMP13A P1_3 AQ3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMP13B P1_3 AQ2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ same as MP00A
XMN13A P1_3 AQ3 Q13 VSS sg13_lv_nmos w=0.30u l=0.13u      $ same as MN00A
XMN13B Q13 AQ2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u       $ same as MN00A

* row select and wordline drivers, row i on P0 line i mod 4 and P1 line i div 4
XROW0 P0_0 P1_0 RDEN WREN RWL0 WWL0 VDD VSS coorbit_wordline
XROW1 P0_1 P1_0 RDEN WREN RWL1 WWL1 VDD VSS coorbit_wordline
XROW2 P0_2 P1_0 RDEN WREN RWL2 WWL2 VDD VSS coorbit_wordline
XROW3 P0_3 P1_0 RDEN WREN RWL3 WWL3 VDD VSS coorbit_wordline
XROW4 P0_0 P1_1 RDEN WREN RWL4 WWL4 VDD VSS coorbit_wordline
XROW5 P0_1 P1_1 RDEN WREN RWL5 WWL5 VDD VSS coorbit_wordline
XROW6 P0_2 P1_1 RDEN WREN RWL6 WWL6 VDD VSS coorbit_wordline
XROW7 P0_3 P1_1 RDEN WREN RWL7 WWL7 VDD VSS coorbit_wordline
XROW8 P0_0 P1_2 RDEN WREN RWL8 WWL8 VDD VSS coorbit_wordline
XROW9 P0_1 P1_2 RDEN WREN RWL9 WWL9 VDD VSS coorbit_wordline
XROW10 P0_2 P1_2 RDEN WREN RWL10 WWL10 VDD VSS coorbit_wordline
XROW11 P0_3 P1_2 RDEN WREN RWL11 WWL11 VDD VSS coorbit_wordline
XROW12 P0_0 P1_3 RDEN WREN RWL12 WWL12 VDD VSS coorbit_wordline
XROW13 P0_1 P1_3 RDEN WREN RWL13 WWL13 VDD VSS coorbit_wordline
XROW14 P0_2 P1_3 RDEN WREN RWL14 WWL14 VDD VSS coorbit_wordline
XROW15 P0_3 P1_3 RDEN WREN RWL15 WWL15 VDD VSS coorbit_wordline

* wire on the predecode lines
* Every instance must give the values, from the macro's floorplan. The default is an undefined
* name, so an instance without them stops ngspice rather than running with no wire.
CWP0_0 P0_0 VSS {wire_p0_0}
CWP0_1 P0_1 VSS {wire_p0_1}
CWP0_2 P0_2 VSS {wire_p0_2}
CWP0_3 P0_3 VSS {wire_p0_3}
CWP1_0 P1_0 VSS {wire_p1_0}
CWP1_1 P1_1 VSS {wire_p1_1}
CWP1_2 P1_2 VSS {wire_p1_2}
CWP1_3 P1_3 VSS {wire_p1_3}

.ends coorbit_decoder
