* filter network of 3.6k, 43p and 1.43p for the filter fit's test case
vdrive vctrl 0 dc 0 ac 1
r1 vctrl zero 3.6k
c1 zero 0 43p
c2 vctrl 0 1.43p
.ac dec 20 1k 10g
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let yr = -real(i(vdrive))
let yi = -imag(i(vdrive))
wrdata model_filter_ac.txt yr yi
.endc
.end
