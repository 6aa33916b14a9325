Narrow long nfet stops the run at ss_cold
=========================================

While sizing the nfet cascode bias of antalon_ota we tried one nfet_01v8 0.42/20 diode and one
0.42/30. ``tb/runs/ota_branch.spice`` ran at tt and ff_hot but stopped at ss_cold with "Fatal:
Pclm = -0.00432268 is not positive" from BSIM4's parameter check, for the model bin that serves
that size at the ss corner. Nothing was printed.

The diode is now two 0.42/8 devices in series, which sits in a bin that checks clean at all three
corners and gives the same gate voltage as one 0.42/16 to within a few mV.
