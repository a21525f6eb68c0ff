first-order low-pass of 1 kOhm and 1 nF, current in and current out
iin 0 a dc 0 ac 1
ra a 0 1k
ca a 0 1n
gout p 0 a 0 1m
vout p 0 0

.control
set num_threads=1
ac dec 100 10 100meg
let h = i(vout)
.include filter_measure.inc
echo "f3db = $&f3db"
echo "peak_db = $&peak_db"
echo "att3x_db = $&att3x_db"
echo "q_fit = $&q_fit"
.endc
.end
