* Mixer core
.subckt mixer_core I IB Q QB DAC_IP DAC_IN DAC_QP DAC_QN SUMP SUMN VDD VSS

* LO drivers, cross-coupled in pairs for break-before-make
xdrive_i I MID_IB MID_I LO_I VDD VSS lo_driver
xdrive_ib IB MID_I MID_IB LO_IB VDD VSS lo_driver
xdrive_q Q MID_QB MID_Q LO_Q VDD VSS lo_driver
xdrive_qb QB MID_Q MID_QB LO_QB VDD VSS lo_driver

* Commutators and sum network
xswitch DAC_IP DAC_IN DAC_QP DAC_QN LO_I LO_IB LO_Q LO_QB SUMP SUMN VDD VSS switch_quad

.ends mixer_core
