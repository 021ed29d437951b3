* Written for the tests of scripts/merge_series.py in the form of Magic's
* extraction: three units from A to B through n1 and n2, one unit from B to
* the port C, and a switch on n3 that keeps its node.
.subckt chain A B C S VSS
X0 A n1 VSS rppd l=21u w=1u
X1 n1 n2 VSS rppd l=21u w=1u
X2 n2 B VSS rppd l=21u w=1u
X3 B C VSS rppd l=21u w=1u
X4 C S n3 VSS sg13_lv_nmos w=1u l=0.13u
X5 n3 VSS VSS rppd l=21u w=1u
Rfloat0 n9 0 1e15
C0 n1 VSS 3f
C1 n2 VSS 3f
C2 n1 n2 1f
C3 A C 2f
.ends chain
