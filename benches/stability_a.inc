* path a at codes 0 and 31: op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET
XA0 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA 0 0 0 0 0 path_a
XA31 VDD CLK RSTA RSTBA CONNA CONNBA TESTA TESTBA DACENA VDD VDD VDD VDD VDD path_a

* operating-point guess
.nodeset v(xa0.x1p)=0.6 v(xa0.x1n)=0.6 v(xa0.y1p)=0.6 v(xa0.y1n)=0.6 v(xa0.g1a)=0.6 v(xa0.g1b)=0.6 v(xa0.i1a)=0.6 v(xa0.i1b)=0.6
.nodeset v(xa0.x2p)=0.6 v(xa0.x2n)=0.6 v(xa0.xi2.ga)=0.6 v(xa0.xi2.gb)=0.6
.nodeset v(xa31.x1p)=0.6 v(xa31.x1n)=0.6 v(xa31.y1p)=0.6 v(xa31.y1n)=0.6 v(xa31.g1a)=0.6 v(xa31.g1b)=0.6 v(xa31.i1a)=0.6 v(xa31.i1b)=0.6
.nodeset v(xa31.x2p)=0.6 v(xa31.x2n)=0.6 v(xa31.xi2.ga)=0.6 v(xa31.xi2.gb)=0.6
.control
set wr_singlescale
set wr_vecnames
let vsupply = @vdd[dc]
* run mode, op-amp 1
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
* Each mode starts with an operating point of its own, the guess of its sweeps. On the
* extracted int1, gmin and source stepping found none in HOLD or RESET from the point of the
* mode before, only a transient did, and the sweeps then start from that guess. The bench
* and the report accept a transient or a failure only between the echo lines, so ngspice runs
* with its output unbuffered.
echo run guess begins
op
echo run guess ends
ac dec 10 1k 10g
let tv_opamp1_run_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_run_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_run_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_run_code0 + ti + 2)
wrdata loop_opamp1_run_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_run_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_run_code31 + ti + 2)
wrdata loop_opamp1_run_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_run_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_run_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_run_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_run_code0 + ti + 2)
wrdata loop_cmfb1_run_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_run_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_run_code31 + ti + 2)
wrdata loop_cmfb1_run_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0

* INTEGRATE, reset open, input in, test pins connected, dac1 open
alter @vtesta[dc] = vsupply
alter @vtestba[dc] = 0
alter @vdacena[dc] = 0
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
echo integrate guess begins
op
echo integrate guess ends
ac dec 10 1k 10g
let tv_opamp1_integrate_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_integrate_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_integrate_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_integrate_code0 + ti + 2)
wrdata loop_opamp1_integrate_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_integrate_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_integrate_code31 + ti + 2)
wrdata loop_opamp1_integrate_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_integrate_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_integrate_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_integrate_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_integrate_code0 + ti + 2)
wrdata loop_cmfb1_integrate_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_integrate_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_integrate_code31 + ti + 2)
wrdata loop_cmfb1_integrate_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0

* HOLD, input open
alter @vconna[dc] = 0
alter @vconnba[dc] = vsupply
alter @r.xa0.xc1.r1[resistance] = 1
alter @r.xa31.xc1.r1[resistance] = 1
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
echo hold guess begins
op
echo hold guess ends
ac dec 10 1k 10g
let tv_opamp1_hold_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_hold_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_hold_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_hold_code0 + ti + 2)
wrdata loop_opamp1_hold_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_hold_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_hold_code31 + ti + 2)
wrdata loop_opamp1_hold_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_hold_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_hold_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_hold_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_hold_code0 + ti + 2)
wrdata loop_cmfb1_hold_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_hold_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_hold_code31 + ti + 2)
wrdata loop_cmfb1_hold_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0

* RESET, reset switches closed, common-mode hold still closed
alter @vrsta[dc] = vsupply
alter @vrstba[dc] = 0
alter @v.xa0.v1a[acmag] = 0.5
alter @v.xa0.v1b[acmag] = 0.5
alter @v.xa31.v1a[acmag] = 0.5
alter @v.xa31.v1b[acmag] = 0.5
echo reset guess begins
op
echo reset guess ends
ac dec 10 1k 10g
let tv_opamp1_reset_code0 = -(v(xa0.g1a) - v(xa0.g1b)) / (v(xa0.i1a) - v(xa0.i1b))
let tv_opamp1_reset_code31 = -(v(xa31.g1a) - v(xa31.g1b)) / (v(xa31.i1a) - v(xa31.i1b))
set voltage_plot = $curplot
alter @v.xa0.v1a[acmag] = 0
alter @v.xa0.v1b[acmag] = 0
alter @v.xa31.v1a[acmag] = 0
alter @v.xa31.v1b[acmag] = 0
alter @i.xa0.i1a[acmag] = 0.5
alter @i.xa0.i1b[acmag] = 0.5
alter @i.xa31.i1a[acmag] = 0.5
alter @i.xa31.i1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xa0.v1a) + i(v.xa0.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_reset_code0 * ti - 1) / ({$voltage_plot}.tv_opamp1_reset_code0 + ti + 2)
wrdata loop_opamp1_reset_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xa31.v1a) + i(v.xa31.v1b)) - 1
let t = ({$voltage_plot}.tv_opamp1_reset_code31 * ti - 1) / ({$voltage_plot}.tv_opamp1_reset_code31 + ti + 2)
wrdata loop_opamp1_reset_code31.txt real(t) imag(t)
alter @i.xa0.i1a[acmag] = 0
alter @i.xa0.i1b[acmag] = 0
alter @i.xa31.i1a[acmag] = 0
alter @i.xa31.i1b[acmag] = 0
alter @v.xa0.vo1a[acmag] = 0.5
alter @v.xa0.vo1b[acmag] = 0.5
alter @v.xa31.vo1a[acmag] = 0.5
alter @v.xa31.vo1b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb1_reset_code0 = -(v(xa0.y1p) + v(xa0.y1n)) / (v(xa0.x1p) + v(xa0.x1n))
let tv_cmfb1_reset_code31 = -(v(xa31.y1p) + v(xa31.y1n)) / (v(xa31.x1p) + v(xa31.x1n))
set voltage_plot = $curplot
alter @v.xa0.vo1a[acmag] = 0
alter @v.xa0.vo1b[acmag] = 0
alter @v.xa31.vo1a[acmag] = 0
alter @v.xa31.vo1b[acmag] = 0
alter @i.xa0.io1a[acmag] = 0.5
alter @i.xa0.io1b[acmag] = 0.5
alter @i.xa31.io1a[acmag] = 0.5
alter @i.xa31.io1b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xa0.vo1a) + i(v.xa0.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_reset_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb1_reset_code0 + ti + 2)
wrdata loop_cmfb1_reset_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xa31.vo1a) + i(v.xa31.vo1b)) - 1
let t = ({$voltage_plot}.tv_cmfb1_reset_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb1_reset_code31 + ti + 2)
wrdata loop_cmfb1_reset_code31.txt real(t) imag(t)
alter @i.xa0.io1a[acmag] = 0
alter @i.xa0.io1b[acmag] = 0
alter @i.xa31.io1a[acmag] = 0
alter @i.xa31.io1b[acmag] = 0
.endc
