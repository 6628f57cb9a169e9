* Stand-in macro with known pin capacitors

.subckt coorbit_macro CLK A0 A1 A2 A3 WE RET DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VDDA VSS

* one capacitor a pin, no two alike
CCLK CLK VSS 40f
CA0 A0 VSS 5f
CA1 A1 VSS 6f
CA2 A2 VSS 7f
CA3 A3 VSS 8f
CWE WE VSS 10f
CRET RET VSS 9f
CDIN0 DIN0 VSS 11f
CDIN1 DIN1 VSS 12f
CDIN2 DIN2 VSS 13f
CDIN3 DIN3 VSS 14f
CDIN4 DIN4 VSS 15f
CDIN5 DIN5 VSS 16f
CDIN6 DIN6 VSS 17f
CDIN7 DIN7 VSS 18f
CDIN8 DIN8 VSS 19f
CDIN9 DIN9 VSS 20f
CDIN10 DIN10 VSS 21f
CDIN11 DIN11 VSS 22f
CDIN12 DIN12 VSS 23f
CDIN13 DIN13 VSS 24f
CDIN14 DIN14 VSS 25f
CDIN15 DIN15 VSS 26f

* leakage on DIN3, which the measurement must take off
RLEAK DIN3 VSS 1meg

* outputs held at VSS
RDOUT0 DOUT0 VSS 1meg
RDOUT1 DOUT1 VSS 1meg
RDOUT2 DOUT2 VSS 1meg
RDOUT3 DOUT3 VSS 1meg
RDOUT4 DOUT4 VSS 1meg
RDOUT5 DOUT5 VSS 1meg
RDOUT6 DOUT6 VSS 1meg
RDOUT7 DOUT7 VSS 1meg
RDOUT8 DOUT8 VSS 1meg
RDOUT9 DOUT9 VSS 1meg
RDOUT10 DOUT10 VSS 1meg
RDOUT11 DOUT11 VSS 1meg
RDOUT12 DOUT12 VSS 1meg
RDOUT13 DOUT13 VSS 1meg
RDOUT14 DOUT14 VSS 1meg
RDOUT15 DOUT15 VSS 1meg

.ends coorbit_macro
