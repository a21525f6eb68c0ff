ideal common-mode loop of two poles, a current step into its output at four values of damping
.param zeta=0.5 aloop=100 rout=100k cout=1p rgate=1meg istep=0.43u

* pole ratio that gives the damping: k^2 - (4 zeta^2 (1 + aloop) - 2) k + 1 = 0
.param bterm={4 * zeta * zeta * (1 + aloop) - 2}
.param kpole={(bterm + sqrt(bterm * bterm - 4)) / 2}
.param cgate={kpole * rout * cout / rgate}
.param gmeach={sqrt(aloop / (rgate * rout))}

* output node about 0.27 V, gate line and sink
vlevel level 0 0.27
rout out level {rout}
cout out 0 {cout}
gsense 0 gate out level {gmeach}
rgate gate 0 {rgate}
cgate gate 0 {cgate}
gsink out 0 gate 0 {gmeach}

* the step: its dc value for the operating point, its edge for the transient
vstep ctl 0 dc 0 pulse(0 1 100n 1n 1n 1 1)
gstep 0 out ctl 0 {istep}

.control
set num_threads=1
option reltol=1e-5
foreach zset 0.3 0.5 0.7 1.5
  alterparam zeta = $zset
  reset
  alter vstep dc = 1
  op
  let cm_here = v(out)
  set op_plot = $curplot
  setplot const
  let cm_dc = {$op_plot}.cm_here
  let cm_t0 = 100n
  let cm_stopped = 0
  destroy $op_plot
  alter vstep dc = 0
  tran 2n 20u
  let cm = v(out)
.include cmfb_measure.inc
  echo "zeta_set = $zset"
  echo "cm_overshoot = $&cm_overshoot"
  echo "cm_d1 = $&cm_d1"
  echo "cm_d2 = $&cm_d2"
  echo "cm_end = $&cm_end"
  destroy $curplot
end
.endc
.end
