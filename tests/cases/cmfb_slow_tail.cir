ideal common-mode loop of two poles at zeta = 0.5 on one output, and a slow first-order tail on the other
.param zeta=0.5 aloop=100 rout=100k cout=1p rgate=1meg istep=0.43u
.param itail=2.3u rtail=1k ctail=3n

* pole ratio that gives the damping: k^2 - (4 zeta^2 (1 + aloop) - 2) k + 1 = 0
.param bterm={4 * zeta * zeta * (1 + aloop) - 2}
.param kpole={(bterm + sqrt(bterm * bterm - 4)) / 2}
.param cgate={kpole * rout * cout / rgate}
.param gmeach={sqrt(aloop / (rgate * rout))}

vlevel level 0 0.27
rout outp level {rout}
cout outp 0 {cout}
gsense 0 gate outp level {gmeach}
rgate gate 0 {rgate}
cgate gate 0 {cgate}
gsink outp 0 gate 0 {gmeach}

* the tail is drawn out of the other output through rtail and ctail, so the
* common mode approaches its final value from the side of the first peak
rtailr outn level {rtail}
ctailr outn level {ctail}

vstep ctl 0 dc 0 pulse(0 1 100n 1n 1n 1 1)
gstep 0 outp ctl 0 {istep}
gtail outn 0 ctl 0 {itail}

.control
set num_threads=1
option reltol=1e-5 trtol=1
let stop = 7.3u
alter vstep dc = 1
op
let cm_here = (v(outp) + v(outn)) / 2
set op_plot = $curplot
setplot const
let cm_dc = {$op_plot}.cm_here
let cm_t0 = 100n
let cm_stopped = 0
destroy $op_plot
alter vstep dc = 0
tran 2n $&stop
let cm = (v(outp) + v(outn)) / 2
.include cmfb_measure.inc
echo "cm_overshoot = $&cm_overshoot"
echo "cm_d1 = $&cm_d1"
echo "cm_d2 = $&cm_d2"
echo "cm_end = $&cm_end"
.endc
.end
