two ideal second-order low-passes at 1 and 10 MHz, each carrying half the current
.param q1=4 q2=2 f1=1meg f2=10meg cval=1n twopi=6.283185307179586
.param l1={1 / ((twopi * f1) ^ 2 * cval)} r1={sqrt(l1 / cval) / q1}
.param l2={1 / ((twopi * f2) ^ 2 * cval)} r2={sqrt(l2 / cval) / q2}

iin 0 a dc 0 ac 1
ra a 0 1
ebuf s 0 a 0 1
rq1 s m1 {r1}
lq1 m1 o1 {l1}
cq1 o1 0 {cval}
rq2 s m2 {r2}
lq2 m2 o2 {l2}
cq2 o2 0 {cval}
gout1 p 0 o1 0 0.5
gout2 p 0 o2 0 0.5
vout p 0 0

.control
set num_threads=1
foreach first 2 4
  let second = 6 - $first
  alterparam q1 = $first
  alterparam q2 = $&second
  reset
  ac dec 400 10k 1g
  let h = i(vout)
.include filter_measure.inc
  echo "q_first = $first"
  echo "peak_db = $&peak_db"
end
.endc
.end
