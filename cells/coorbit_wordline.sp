* Coorbit row select and wordline drivers

.subckt coorbit_wordline PA PB RDEN WREN RWL WWL VDD VSS

* row select, high when both predecode lines are low
XMSA SP PA VDD VDD sg13_lv_pmos w=0.30u l=0.13u     $ series pair, SEL settles within the low phase
XMSB SEL PB SP VDD sg13_lv_pmos w=0.30u l=0.13u     $ same as MSA
XMSC SEL PA VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum
XMSD SEL PB VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum

* read wordline
* RDEN and WREN sit at the foot of their NAND stacks, away from the output, so an
* enable edge on an unselected row cannot share charge onto the driver input.
XMRA RB SEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ small, RWL falling only has to keep order
XMRB RB RDEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u   $ pulls RB up quickly when RDEN falls
XMRC RB SEL RN VSS sg13_lv_nmos w=0.60u l=0.13u     $ series pair drives the RWL driver quickly
XMRD RN RDEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u   $ same as MRC
XMRE RWL RB VDD VDD sg13_lv_pmos w=1.60u l=0.13u    $ 55 fF (32 read-stack gates and wire) within budget at ss
XMRF RWL RB VSS VSS sg13_lv_nmos w=1.20u l=0.13u    $ RWL must be low before PRE_B falls

* write wordline
XMWA WB SEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ minimum
XMWB WB WREN VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ minimum
XMWC WB SEL WN VSS sg13_lv_nmos w=0.30u l=0.13u     $ series pair for the smaller WWL driver
XMWD WN WREN VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ same as MWC
XMWE WWL WB VDD VDD sg13_lv_pmos w=0.80u l=0.13u    $ 22 fF (32 access gates and wire)
XMWF WWL WB VSS VSS sg13_lv_nmos w=0.30u l=0.13u    $ holds unselected WWL low

.ends coorbit_wordline
