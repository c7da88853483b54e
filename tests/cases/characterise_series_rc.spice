* 10 ohm in series with 200 fF between P and N, an ideal case for the bench's figures:
* at 8.5 GHz Q = 1/(w R C) = 9.362 and Im(Y)/w = C/(1 + (w R C)^2) = 197.74 fF
.subckt characterise_rc P N VDD VSS
R1 P MID1 5
C1 MID1 MID2 200f
R2 MID2 N 5
.ends
