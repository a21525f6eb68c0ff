ideal second-order low-pass at 1 MHz and Q = 0.7071, swept to just below 3 x f3db
.param q=0.7071 f0=1meg cval=1n twopi=6.283185307179586
.param lval={1 / ((twopi * f0) ^ 2 * cval)} rval={sqrt(lval / cval) / q}

iin 0 a dc 0 ac 1
ra a 0 1
ebuf s 0 a 0 1
rq s m {rval}
lq m o {lval}
cq o 0 {cval}
gout p 0 o 0 1
vout p 0 0

* the last point is 2.951 MHz, and the next would be 3.020 MHz
.control
set num_threads=1
ac dec 100 1k 2.98meg
let h = i(vout)
.include filter_measure.inc
echo "f3db = $&f3db"
echo "peak_db = $&peak_db"
echo "att3x_db = $&att3x_db"
echo "q_fit = $&q_fit"
.endc
.end
