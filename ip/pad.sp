* RF pad
.subckt pad p vss
C1 p vss 150f
.ends pad
