ideal second-order low-pass at 1 MHz, current in and current out, four values of Q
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

.control
set num_threads=1
foreach qset 0.7071 0.62 0.78 0.86
  alterparam q = $qset
  reset
  ac dec 100 1k 100meg
  let h = i(vout)
.include filter_measure.inc
  echo "q_set = $qset"
  echo "f3db = $&f3db"
  echo "peak_db = $&peak_db"
  echo "att3x_db = $&att3x_db"
  echo "q_fit = $&q_fit"
end
.endc
.end
