* Coorbit input latch

.subckt coorbit_latch D G GB Q VDD VSS

* clocked input inverter, on while G is high
XMP1 P D VDD VDD sg13_lv_pmos w=0.30u l=0.13u     $ input stage, beats the keeper at ss
XMP2 X GB P VDD sg13_lv_pmos w=0.15u l=0.13u      $ minimum clock load
XMN2 X G N VSS sg13_lv_nmos w=0.15u l=0.13u       $ minimum clock load
XMN1 N D VSS VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum

* output inverter
XMQP Q X VDD VDD sg13_lv_pmos w=0.30u l=0.13u     $ about 6 fF, settles within the low phase
XMQN Q X VSS VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum

* weak keeper
XMKP X Q KP VDD sg13_lv_pmos w=0.15u l=0.13u      $ keeper, minimum
XMKR KP VSS VDD VDD sg13_lv_pmos w=0.15u l=2.00u  $ always on, keeps the keeper weak
XMKN X Q KN VSS sg13_lv_nmos w=0.15u l=0.13u      $ keeper, minimum
XMKS KN VDD VSS VSS sg13_lv_nmos w=0.15u l=2.00u  $ always on, keeps the keeper weak

.ends coorbit_latch
