* path b at codes 0 and 31: op-amp 2 and its common-mode loop in run mode
XB0 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB 0 0 0 0 0 path_b
XB31 VDD CLK RSTB RSTBB CONNB CONNBB TESTB TESTBB DACENB VDD VDD VDD VDD VDD path_b

* operating-point guess
.nodeset v(xb0.x3p)=0.6 v(xb0.x3n)=0.6 v(xb0.xi1.ga)=0.6 v(xb0.xi1.gb)=0.6
.nodeset v(xb0.x4p)=0.6 v(xb0.x4n)=0.6 v(xb0.y2p)=0.6 v(xb0.y2n)=0.6 v(xb0.g2a)=0.6 v(xb0.g2b)=0.6 v(xb0.i2a)=0.6 v(xb0.i2b)=0.6
.nodeset v(xb31.x3p)=0.6 v(xb31.x3n)=0.6 v(xb31.xi1.ga)=0.6 v(xb31.xi1.gb)=0.6
.nodeset v(xb31.x4p)=0.6 v(xb31.x4n)=0.6 v(xb31.y2p)=0.6 v(xb31.y2n)=0.6 v(xb31.g2a)=0.6 v(xb31.g2b)=0.6 v(xb31.i2a)=0.6 v(xb31.i2b)=0.6
.control
set wr_singlescale
set wr_vecnames
let vsupply = @vdd[dc]
* run mode, op-amp 2
alter @v.xb0.v2a[acmag] = 0.5
alter @v.xb0.v2b[acmag] = 0.5
alter @v.xb31.v2a[acmag] = 0.5
alter @v.xb31.v2b[acmag] = 0.5
ac dec 10 1k 10g
let tv_opamp2_code0 = -(v(xb0.g2a) - v(xb0.g2b)) / (v(xb0.i2a) - v(xb0.i2b))
let tv_opamp2_code31 = -(v(xb31.g2a) - v(xb31.g2b)) / (v(xb31.i2a) - v(xb31.i2b))
set voltage_plot = $curplot
alter @v.xb0.v2a[acmag] = 0
alter @v.xb0.v2b[acmag] = 0
alter @v.xb31.v2a[acmag] = 0
alter @v.xb31.v2b[acmag] = 0
alter @i.xb0.i2a[acmag] = 0.5
alter @i.xb0.i2b[acmag] = 0.5
alter @i.xb31.i2a[acmag] = 0.5
alter @i.xb31.i2b[acmag] = 0.5
ac dec 10 1k 10g
let ti = -1 / (i(v.xb0.v2a) + i(v.xb0.v2b)) - 1
let t = ({$voltage_plot}.tv_opamp2_code0 * ti - 1) / ({$voltage_plot}.tv_opamp2_code0 + ti + 2)
wrdata loop_opamp2_code0.txt real(t) imag(t)
let ti = -1 / (i(v.xb31.v2a) + i(v.xb31.v2b)) - 1
let t = ({$voltage_plot}.tv_opamp2_code31 * ti - 1) / ({$voltage_plot}.tv_opamp2_code31 + ti + 2)
wrdata loop_opamp2_code31.txt real(t) imag(t)
alter @i.xb0.i2a[acmag] = 0
alter @i.xb0.i2b[acmag] = 0
alter @i.xb31.i2a[acmag] = 0
alter @i.xb31.i2b[acmag] = 0
alter @v.xb0.vo2a[acmag] = 0.5
alter @v.xb0.vo2b[acmag] = 0.5
alter @v.xb31.vo2a[acmag] = 0.5
alter @v.xb31.vo2b[acmag] = 0.5
ac dec 10 1k 10g
let tv_cmfb2_code0 = -(v(xb0.y2p) + v(xb0.y2n)) / (v(xb0.x4p) + v(xb0.x4n))
let tv_cmfb2_code31 = -(v(xb31.y2p) + v(xb31.y2n)) / (v(xb31.x4p) + v(xb31.x4n))
set voltage_plot = $curplot
alter @v.xb0.vo2a[acmag] = 0
alter @v.xb0.vo2b[acmag] = 0
alter @v.xb31.vo2a[acmag] = 0
alter @v.xb31.vo2b[acmag] = 0
alter @i.xb0.io2a[acmag] = 0.5
alter @i.xb0.io2b[acmag] = 0.5
alter @i.xb31.io2a[acmag] = 0.5
alter @i.xb31.io2b[acmag] = 0.5
ac dec 10 1k 10g
let ti = 1 / (i(v.xb0.vo2a) + i(v.xb0.vo2b)) - 1
let t = ({$voltage_plot}.tv_cmfb2_code0 * ti - 1) / ({$voltage_plot}.tv_cmfb2_code0 + ti + 2)
wrdata loop_cmfb2_code0.txt real(t) imag(t)
let ti = 1 / (i(v.xb31.vo2a) + i(v.xb31.vo2b)) - 1
let t = ({$voltage_plot}.tv_cmfb2_code31 * ti - 1) / ({$voltage_plot}.tv_cmfb2_code31 + ti + 2)
wrdata loop_cmfb2_code31.txt real(t) imag(t)
alter @i.xb0.io2a[acmag] = 0
alter @i.xb0.io2b[acmag] = 0
alter @i.xb31.io2a[acmag] = 0
alter @i.xb31.io2b[acmag] = 0

.endc
