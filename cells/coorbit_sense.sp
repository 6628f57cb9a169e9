* Coorbit read sense and output latch

.subckt coorbit_sense RBL LAT DOUT VDD VSS

* skewed inverter
XMPS S RBL VDD VDD sg13_lv_pmos w=1.00u l=0.13u     $ wide against the stack below for a high switching point
XMNS1 S RBL NS1 VSS sg13_lv_nmos w=0.15u l=0.13u    $ four minimum devices in series keep the pull-down weak at every corner
XMNS2 NS1 RBL NS2 VSS sg13_lv_nmos w=0.15u l=0.13u  $ same as MNS1
XMNS3 NS2 RBL NS3 VSS sg13_lv_nmos w=0.15u l=0.13u  $ same as MNS1
XMNS4 NS3 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ same as MNS1

* local LAT complement
XMPL LATB LAT VDD VDD sg13_lv_pmos w=0.30u l=0.13u  $ small, LAT is shared by 16 columns
XMNL LATB LAT VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum

* input clocked inverter, on while LAT is high
XMPI1 PI S VDD VDD sg13_lv_pmos w=0.60u l=0.13u     $ series pair drives the driver gates
XMPI2 MB LATB PI VDD sg13_lv_pmos w=0.60u l=0.13u   $ same as MPI1
XMNI2 MB LAT NI VSS sg13_lv_nmos w=0.30u l=0.13u    $ series pair, half the PMOS width
XMNI1 NI S VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ same as MNI2

* storage loop, feedback on while LAT is low
XMPF M MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u      $ minimum, drives only the feedback gates
XMNF M MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum
XMPK1 PK M VDD VDD sg13_lv_pmos w=0.30u l=0.13u     $ minimum keeper
XMPK2 MB LAT PK VDD sg13_lv_pmos w=0.30u l=0.13u    $ same as MPK1
XMNK2 MB LATB NK VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum keeper
XMNK1 NK M VSS VSS sg13_lv_nmos w=0.15u l=0.13u     $ same as MNK2

* output driver
XMPD DOUT MB VDD VDD sg13_lv_pmos w=0.80u l=0.13u   $ 20 fF in about 0.15 ns at tt; 1.2 um cost 0.7 uW of the power row
XMND DOUT MB VSS VSS sg13_lv_nmos w=0.40u l=0.13u   $ half the PMOS width

.ends coorbit_sense
