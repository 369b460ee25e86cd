* Mixer core
.subckt mixer_core I IB Q QB DAC_IP DAC_IN DAC_QP DAC_QN SUMP SUMN VDD VSS

* LO drivers, one per phase
xdrive_i I LO_I VDD VSS lo_driver
xdrive_ib IB LO_IB VDD VSS lo_driver
xdrive_q Q LO_Q VDD VSS lo_driver
xdrive_qb QB LO_QB VDD VSS lo_driver

* Commutators and sum network
xswitch DAC_IP DAC_IN DAC_QP DAC_QN LO_I LO_IB LO_Q LO_QB SUMP SUMN VDD VSS switch_quad

* LO routes, equal for every phase
CW_LO_I LO_I VSS 6f
CW_LO_IB LO_IB VSS 6f
CW_LO_Q LO_Q VSS 6f
CW_LO_QB LO_QB VSS 6f

.ends mixer_core
