ideal second-order low-pass at 1 MHz and Q = 0.7071 with a real pole at 10 MHz
.param q=0.7071 f0=1meg fp=10meg cval=1n twopi=6.283185307179586
.param lval={1 / ((twopi * f0) ^ 2 * cval)} rval={sqrt(lval / cval) / q}

iin 0 a dc 0 ac 1
ra a 0 1
ebuf s 0 a 0 1
rq s m {rval}
lq m o {lval}
cq o 0 {cval}
epole t 0 o 0 1
rp t u 1
cp u 0 {1 / (twopi * fp)}
gout p 0 u 0 1
vout p 0 0

.control
set num_threads=1
ac dec 100 1k 100meg
let h = i(vout)
.include filter_measure.inc
echo "f3db = $&f3db"
echo "peak_db = $&peak_db"
echo "att3x_db = $&att3x_db"
echo "q_fit = $&q_fit"

* the reading at -90 degrees that the fit replaces
let normal = h / h[0]
let phase = cph(normal)
let size = mag(normal)
meas ac f90 when phase=-1.5707963
meas ac q_phase find size at=f90
.endc
.end
