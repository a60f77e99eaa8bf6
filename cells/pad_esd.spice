* pad with ESD diodes
.subckt pad_esd pad vdd vss
* kit 2 kV clamps, about 52 fF of junction at 0.6 V
Xup vdd pad vss diodevdd_2kv
Xdown vdd pad vss diodevss_2kv
* bond pad and landing metal, fills the pin to 203 fF at tt
Xpad pad vss cparasitic c=151f
.ends pad_esd
