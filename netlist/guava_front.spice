* ============================================================================
* guava_front.spice    LNA macro top level
* ============================================================================

.subckt guava_front VDD VSS RF_IN RF_OUT EN SETTLE

xcore VDD VSS RF_IN RF_OUT EN SETTLE VB1 VBA VBD VBF VBP lna_core
xbias VDD VSS EN VB1 VBA VBD VBF VBP lna_bias

.ends guava_front
