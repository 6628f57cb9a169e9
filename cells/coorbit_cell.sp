* Coorbit 11T bitcell

.subckt coorbit_cell WWL RWL WBL WBLB RBL VDDA VSS

* cross-coupled pair
XMPL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u   $ long pull-up eases the write and leaks less; 0.20 um left 8.5 mV of write-ability margin
XMPR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u   $ same as MPL, the pair stays symmetric
XMNL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ 2x access width; L=0.13 leaks least at ff, 70 C
XMNR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u     $ same as MNL

* write path, bitline-gated tails
XMAL Q WWL XL VSS sg13_lv_nmos w=0.15u l=0.13u     $ minimum, the tail in series sets the write strength
XMAR QB WWL XR VSS sg13_lv_nmos w=0.15u l=0.13u    $ same as MAL
XMTL XL WBLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u  $ 0.15 um leaves 3.7 sigma of write-ability with these pull-ups, 0.30 um 6.4 sigma
XMTR XR WBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ same as MTL

* decoupled read stack
XMRA RBL RWL R1 VSS sg13_lv_nmos w=0.50u l=0.13u   $ three in series give 20 uA or more at ss, 1.08 V
XMRD R1 Q R2 VSS sg13_lv_nmos w=0.50u l=0.13u      $ gated by Q, so a read never loads the storage node
XMRF R2 RWL VSS VSS sg13_lv_nmos w=0.50u l=0.13u   $ foot cuts RBL leakage through unselected cells

.ends coorbit_cell
