* wires, parasitic capacitors only
.subckt wires a b VSS
C5 a b 1.2f
C6 a VSS 0.52fF
Cw0 b VSS 7.5254e-13
.ends wires
