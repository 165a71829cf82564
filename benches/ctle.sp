CTLE peaking, gain and common mode in both settings, loaded by five slicers

.include $ROOT/spice/slicer.spice
.include $ROOT/spice/monitor.spice

* supplies, the CTLE on its own source so its current can be read
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* board: differential source, 50 ohm a leg, AC-coupled as on the board
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp linep 50
rsrcn srcn linen 50
ccoup linep padp 100n
ccoun linen padn 100n

* pads, termination and bias
xpadp padp inp vdd vss rx_pad
xpadn padn inn vdd vss rx_pad
xterm inp inn vcm vdd vss rx_term
xbias vbn vref vss vdd vss vbnc rx_bias

* device under test
vlong long 0 {vdd}
vcal cal 0 0
xctle inp inn vcm outp outn long cal vbn vref vddc vss ctle

* route to the five slicers, estimate
croutep outp vss 60f
crouten outn vss 60f

* five slicers frozen at one instant of the half-rate cycle
* At any instant two of the four data and edge slicers evaluate and two are in reset, so de and
* ee are held evaluating and do and eo in reset, and the monitor is run in both states. With its
* clock high a StrongARM's tail and input-pair drains sit within tens of millivolts of vss,
* resolved or not, so its input pair loads the CTLE with the whole triode gate capacitance it
* shows for most of the evaluating half. Every figure is printed for both monitor states.
vcka cka 0 {vdd}
vckb ckb 0 0
eckm ckm 0 vdd 0 0
vcode code 0 0
xde outp outn cka code code code code code code de deb vbn vref vdd vss slicer
xdo outp outn ckb code code code code code code do dob vbn vref vdd vss slicer
xee outp outn cka code code code code code code ee eeb vbn vref vdd vss slicer
xeo outp outn ckb code code code code code code eo eob vbn vref vdd vss slicer
xmon outp outn ckm code code code code code code code code code code code code mon monb vbn vref vdd vss monitor

* deserialiser flip-flop input plus wire on q, wire only on qb
cde de vss 8f
cdo do vss 8f
cee ee vss 8f
ceo eo vss 8f
cmon mon vss 8f
cdeb deb vss 3f
cdob dob vss 3f
ceeb eeb vss 3f
ceob eob vss 3f
cmonb monb vss 3f

.control
* long setting, monitor in reset
alter eckm gain = 0
op
let trim_cm = (v(xde.auxp) + v(xde.auxn)) / 2
let threshold_cm = (v(xmon.thrp) + v(xmon.thrn)) / 2
echo "trim_dac_cm_v = $&trim_cm"
echo "thr_dac_cm_v = $&threshold_cm"
let tail = v(xde.xsa.tail)
let vcm = (v(outp) + v(outn)) / 2
let supply = -i(vddc) * 1e3
echo "de_tail_v = $&tail"
echo "vcm_out_long_v = $&vcm"
echo "supply_ma = $&supply"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_long_db find gain at=1e6
meas ac gain_1ghz_long_db find gain at=1e9
let peaking = gain_1ghz_long_db - dc_gain_long_db
echo "peaking_long_db = $&peaking"

* long setting, monitor evaluating
alter eckm gain = 1
op
let tail = v(xde.xsa.tail)
let monitor_tail = v(xmon.xsa.tail)
echo "mon_tail_v = $&monitor_tail"
let vcm = (v(outp) + v(outn)) / 2
let supply = -i(vddc) * 1e3
echo "de_tail_v = $&tail"
echo "vcm_out_long_v = $&vcm"
echo "supply_ma = $&supply"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_long_db find gain at=1e6
meas ac gain_1ghz_long_db find gain at=1e9
let peaking = gain_1ghz_long_db - dc_gain_long_db
echo "peaking_long_db = $&peaking"

* short setting, monitor in reset
alter vlong dc = 0
alter eckm gain = 0
op
let tail = v(xde.xsa.tail)
let vcm = (v(outp) + v(outn)) / 2
let supply = -i(vddc) * 1e3
echo "de_tail_v = $&tail"
echo "vcm_out_short_v = $&vcm"
echo "supply_ma = $&supply"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_short_db find gain at=1e6
meas ac gain_1ghz_short_db find gain at=1e9
let peaking = gain_1ghz_short_db - dc_gain_short_db
echo "peaking_short_db = $&peaking"

* short setting, monitor evaluating
alter eckm gain = 1
op
let tail = v(xde.xsa.tail)
let monitor_tail = v(xmon.xsa.tail)
echo "mon_tail_v = $&monitor_tail"
let vcm = (v(outp) + v(outn)) / 2
let supply = -i(vddc) * 1e3
echo "de_tail_v = $&tail"
echo "vcm_out_short_v = $&vcm"
echo "supply_ma = $&supply"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_short_db find gain at=1e6
meas ac gain_1ghz_short_db find gain at=1e9
let peaking = gain_1ghz_short_db - dc_gain_short_db
echo "peaking_short_db = $&peaking"
.endc

.end
