* clasp-delta modulator with its bench sources, powered up from 0 V: every
* source ramps with the supply, so VREFP never rises above VDD. The including
* deck sets vin_fs, code, and trim_rise and trim_fall, the times at which
* TRIM_EN rises and falls.
.param period=78.125n
.param ramp=1u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

xdut vdd 0 inp inn vrefp vrefn ibias clk rst_n trim_en code0 code1 code2 code3 code4
+ dout held atp atn clasp_delta

* supply and references, 10 ohm and 100 nF at the pins
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp_source vrefp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_s vrefp 10
crefp vrefp 0 100n
vrefn_source vrefn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_s vrefn 10
crefn vrefn 0 100n

* bias current, measured at the pin, 0.5 pF pad
ibias_source vdd ibias_m pwl(0 0 {ramp} 10u)
rbias_source vdd ibias_m 10meg
vibias ibias_m ibias 0
cibias ibias 0 0.5p

* input, 100 ohm a side
vinp up 0 pwl(0 0 {ramp} {0.6 + vin_fs/2})
rinp up inp 100
vinn un 0 pwl(0 0 {ramp} {0.6 - vin_fs/2})
rinn un inn 100

* clock 50 ohm with 0.5 ns edges into a 0.5 pF pad, swinging with the
* supply, first rising edge half a period in
* The pad sits behind 20 ohm of ESD resistance. With the pad capacitance on
* the core's clock net itself, the runs at tt stopped at a rising clock edge
* with "timestep too small" under either integration method, and the same
* deck without the sequencer's d_cosim instance did not.
vclock_unit clock_unit 0 pulse(0 1 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
* ngspice's pulse source now and then sets no breakpoint at the end of an edge,
* and the next step then spans the whole edge. On such a step Newton diverges
* in the quantizer's clock buffers, whose model has no step limiting, and the
* run stops on "timestep too small". A second pulse 0.25 ns earlier puts one
* more corner before and one inside every edge, so a missed breakpoint no
* longer leaves a long step there. It makes the stops rarer, not impossible.
vclock_guard clock_guard 0 pulse(0 1 {period/2-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rclock_guard clock_guard 0 1meg
bclock clk_s 0 v = v(vdd) * v(clock_unit)
rclock clk_s clk_pad 50
cclock clk_pad 0 0.5p
rclock_esd clk_pad clk 20

* sequencer reset and trim request
* RST_N is released after a rising edge that follows the ramp, because the
* Icarus link takes no reset that ends before a clock event.
brst_n rst_n_s 0 v = v(vdd) * (time > {ramp + 50n} ? 1 : 0)
rrst_n rst_n_s rst_n 50
crst_n rst_n 0 0.5p
vtrim_unit trim_unit 0 pwl(0 0 {trim_rise} 0 {trim_rise + 0.5n} 1 {trim_fall} 1 {trim_fall + 0.5n} 0)
btrim_en trim_en_s 0 v = v(vdd) * v(trim_unit)
rtrim_en trim_en_s trim_en 50
ctrim_en trim_en 0 0.5p

* static code pins
bcode0 code0 0 v = v(vdd) * {bit0}
bcode1 code1 0 v = v(vdd) * {bit1}
bcode2 code2 0 v = v(vdd) * {bit2}
bcode3 code3 0 v = v(vdd) * {bit3}
bcode4 code4 0 v = v(vdd) * {bit4}

* pin loads: DOUT and HELD 50 fF, test pins as a tester input
cdout dout 0 50f
cheld held 0 50f
catp atp 0 10p
ratp atp 0 10meg
catn atn 0 10p
ratn atn 0 10meg
