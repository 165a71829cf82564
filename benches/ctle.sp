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
xbias vbn vref vss vdd vss rx_bias

* device under test
vlong long 0 {vdd}
vcal cal 0 0
xctle inp inn vcm outp outn long cal vbn vref vddc vss ctle

* five slicers with their clocks held low (reset) and codes at zero
vclk clk 0 0
vcode code 0 0
xde outp outn clk code code code code code code de deb vbn vdd vss slicer
xdo outp outn clk code code code code code code do dob vbn vdd vss slicer
xee outp outn clk code code code code code code ee eeb vbn vdd vss slicer
xeo outp outn clk code code code code code code eo eob vbn vdd vss slicer
xmon outp outn clk code code code code code code code code code code code code mon monb vbn vref vdd vss monitor

.control
* long setting
op
let vcm_long = (v(outp) + v(outn)) / 2
let supply = -i(vddc) * 1e3
echo "vcm_out_long_v = $&vcm_long"
echo "supply_ma = $&supply"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_long_db find gain at=1e6
meas ac gain_1ghz_long_db find gain at=1e9
let peaking_long = gain_1ghz_long_db - dc_gain_long_db
echo "peaking_long_db = $&peaking_long"

* short setting
alter vlong dc = 0
op
let vcm_short = (v(outp) + v(outn)) / 2
echo "vcm_out_short_v = $&vcm_short"
ac dec 20 1e6 2e10
let gain = db(v(outp, outn) / v(inp, inn))
meas ac dc_gain_short_db find gain at=1e6
meas ac gain_1ghz_short_db find gain at=1e9
let peaking_short = gain_1ghz_short_db - dc_gain_short_db
echo "peaking_short_db = $&peaking_short"
.endc

.end
