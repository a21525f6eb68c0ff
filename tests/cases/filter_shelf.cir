shelf that settles 2.5 dB below its DC gain, so the gain never falls 3 dB
iin 0 a dc 0 ac 1
ra a 0 1
rb a b 3
cb b 0 40n
gout p 0 a 0 1
vout p 0 0

.control
set num_threads=1
ac dec 100 1k 1g
let h = i(vout)
.include filter_measure.inc
echo "f3db = $&f3db"
echo "peak_db = $&peak_db"
echo "att3x_db = $&att3x_db"
echo "q_fit = $&q_fit"
.endc
.end
