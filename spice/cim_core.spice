* ============================================================================
* cim_core.spice  mirrors, fold and latch of the read-out
* ============================================================================

.subckt cim_core RBL RBLR VCASC VCASR VBCOL VBREF EQ EQB STB DOUT VBN VDD VSS

* column mirror, RBL copy sunk from HZ
xcolumn   RBL  HZ  VCASC VBCOL VSS cim_mirror

* reference mirror, one section of four times the column's primary area
xreference RBLR VGP VCASR VBREF VSS cim_mirror_reference

* fold sources the reference copy into HZ
xfold     VGP HZ VR EQ EQB VBN VDD VSS cim_fold

* sampled comparison of HZ
xlatch    HZ EQ EQB STB DOUT VDD VSS cim_latch

.ends cim_core
