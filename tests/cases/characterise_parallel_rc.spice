* 100 fF across 10 kohm between P and N, an ideal case for the bench's figures:
* at 8.5 GHz Q = w R C = 53.41 and Im(Y)/w = C = 100 fF
.subckt characterise_rc P N VDD VSS
C1 P N 100f
R1 P N 10k
.ends
