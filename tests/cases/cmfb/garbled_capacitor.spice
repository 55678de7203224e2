* A capacitor whose value is not a number, which the reader must refuse.
.subckt fc_ota outp cmfb
C0 cmfb outp 50q
.ends
