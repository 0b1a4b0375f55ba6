* rc ladder for the snapshot reader's test case
* the snapshot tests run this deck with ngspice and read the binary rc.raw that it writes
.subckt stage in out
r1 in mid 1k
c1 mid 0 1p
r2 mid out 1k
c2 out 0 1p
.ends stage
vin in 0 pwl(0 0 1n 0.7)
x1 in a stage
x2 a b stage
.tran 0.1n 2n
.control
set num_threads=1
run
set filetype=binary
write rc.raw
print v(in)[length(time)-1] v(x1.mid)[length(time)-1] v(b)[length(time)-1]
.endc
.end
