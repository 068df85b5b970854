* Pad side of SDO: the stage's sdo reaches the pad node through Vpad, and pad_esd sits on the pad
Vpad sdo pad dc 0
Xpad pad vcc 0 pad_esd
