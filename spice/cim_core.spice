* ============================================================================
* cim_core.spice  mirrors, fold and latch of the read-out
* ============================================================================

* HZ and VR are ports only so that a bench can hold HZ at the equalize level
* each cascode's p-well is a port of its own, so that a bench can measure
* the body current of one device
.subckt cim_core RBL RBLR VCASC VCASR VBCI VBCO VBRI VBRO EQ EQB STB DOUT VBN VBP HZ VR VDD VSS

* column mirror, RBL copy sunk from HZ
xcolumn   RBL  HZ  VCASC VBCI VBCO VSS cim_mirror

* reference mirror, one section of four times the column's primary area
xreference RBLR VGP VCASR VBRI VBRO VSS cim_mirror_reference

* fold sources the reference copy into HZ
xfold     VGP HZ VS VR EQ EQB VBN VBP VDD VSS cim_fold

* HZ against its twin sample node
xlatch    HZ VS VR EQ EQB STB VBN DOUT VDD VSS cim_latch

.ends cim_core
