* known waveform for the phases bench's node level lines
* in falls to -0.2 V and rises to 0.75 V, and x1.half follows it at half its level
.subckt halves in
r1 in half 1k
r2 half 0 1k
.ends halves
vin in 0 pwl(0 0 0.2n -0.2 1n 0.75 1.5n 0.1 2n 0.1)
x1 in halves
.tran 10p 2n
