* Coorbit read bitline precharge

.subckt coorbit_precharge PRE_B RBL VDD

XMP RBL PRE_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ restores 27 fF in well under 1 ns with about 1.2 fF on PRE_B

.ends coorbit_precharge
