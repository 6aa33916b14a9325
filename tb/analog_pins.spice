* analog_pins: IREF, VCM and VTH as the system drives them
* IREF is sunk by the system; VCM and VTH come through 1 kOhm with 10 pF at the pin
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vvth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 10p
