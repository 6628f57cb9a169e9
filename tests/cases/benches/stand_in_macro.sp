* Coorbit stand-in macro for bench tests

.subckt coorbit_macro CLK A0 A1 A2 A3 WE RET DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9
+ DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VDDA VSS

* known supply loads
RSUPPLY VDD VSS {supply_ohms}
RARRAY VDDA VSS {array_ohms}

* DOUT sources

* read bitlines

.ends coorbit_macro
