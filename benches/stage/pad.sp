* Pad side of SDO: the series coil and its stage-side cmim between the stage and pad_esd, as in tx_driver
.include ../../spice/pad_coil.spice
Xcoil sdo pad 0 pad_coil
XCtop sdo 0 cap_cmim w=10e-6 l=10e-6 m=1 $ 152 fF, brings the stage side near the pad side
Xpad pad vcc 0 pad_esd
