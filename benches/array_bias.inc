* VBC over VBN as dac_bias puts it, for the benches that drive the array alone: 0.40 V at tt,
* 0.34 to 0.48 V over the corners, where its diode stack stands on three triode devices
.param vbc_over_vbn=0.40
