Bias reference with the CTLE and both DACs at DC: supply ramp, pd release, settled levels

* supplies: the bias cell on its own source so its current can be read
vdd vdd 0 pwl(0 0 2u {vdd})
vddb vddb 0 pwl(0 0 2u {vdd})
vss vss 0 0

* pd held high from 90 us to 42 us, then released
vpd pd 0 pwl(0 0 40u 0 40.1u {vdd} 42u {vdd} 42.1u 0)

* board side at rest: the pads sit on the termination's centre tap
xpadp padp inp vdd vss rx_pad
xpadn padn inn vdd vss rx_pad
rpadp padp vss 1g
rpadn padn vss 1g
xterm inp inn vcm vdd vss rx_term

xbias vbn vref pd vddb vss vbnc rx_bias

* CTLE in the long setting until 80 us, then in the short one
vlong long 0 pwl(0 0 2u {vdd} 80u {vdd} 80.1u 0)
vcal cal 0 0
xctle inp inn vcm outp outn long cal vbn vref vdd vss ctle

* both DACs at code zero, each on the level it serves
vcode code 0 0
xtrim code code code code code code auxp auxn vbn vref vdd vss trim_dac
xthr code code code code code code thrp thrn vbn vref vdd vss thr_dac

* Replica of the amplifier's tail. Its gate follows the cell's bias line and its drain is swept
* from 90 us, so the source-drain voltage the tail needs can be read off its current.
etailg tailg 0 xbias.ptb 0 1
vtaild taild 0 pwl(0 0 90u 0 94u {vdd})
xtailr taild tailg vddr vddr sky130_fd_pr__pfet_01v8_lvt l=4 w=20 nf=1 mult=2 m=2
vddr vddr 0 pwl(0 0 2u {vdd})

* KLU: 25 s a run against 43 s with the default solver at tt, with vref, the common modes and
* the headroom equal to five digits (doc/notes/ci-run-time.md)
.options method=gear klu
.tran 20n 94u

.control
run

* start-up and release: time to within 1 % of the settled vref
meas tran vref_ramp_v find v(vref) at=39.9u
meas tran vref_pd_v find v(vref) at=41.9u
meas tran vref_release_peak_v max v(vref) from=42u to=79.9u
meas tran vref_settled find v(vref) at=79.9u
let near = 0.99 * vref_settled
meas tran startup_at when v(vref)=$&near rise=1
meas tran release_at when v(vref)=$&near rise=1 from=42.1u
let startup = (startup_at - 2u) * 1e6
let release = (release_at - 42.1u) * 1e6
echo "startup_us = $&startup"
echo "release_us = $&release"

* settled, long setting
meas tran vref_v find v(vref) at=79.9u
meas tran vcm_long find v(outp) at=79.9u
meas tran vcm_long_n find v(outn) at=79.9u
let cm_long = (vcm_long + vcm_long_n) / 2
echo "ctle_cm_long_v = $&cm_long"
meas tran bias_current find i(vddb) at=79.9u
let supply = -bias_current * 1e6
echo "bias_supply_ua = $&supply"

* settled, short setting, and both DACs
meas tran vcm_short find v(outp) at=89.9u
meas tran vcm_short_n find v(outn) at=89.9u
let cm_short = (vcm_short + vcm_short_n) / 2
echo "ctle_cm_short_v = $&cm_short"
meas tran trimp find v(auxp) at=89.9u
meas tran trimn find v(auxn) at=89.9u
let trim_cm = (trimp + trimn) / 2
echo "trim_dac_cm_v = $&trim_cm"
meas tran thrp find v(thrp) at=89.9u
meas tran thrn find v(thrn) at=89.9u
let thr_cm = (thrp + thrn) / 2
echo "thr_dac_cm_v = $&thr_cm"

* tail headroom: its source-drain voltage less what the replica needs for 95 % of its current at 0.5 V
meas tran tail_v find v(xbias.tail) at=89.9u
meas tran supply_v find v(vddb) at=89.9u
let tail_vsd = supply_v - tail_v
let sat_level = supply_v - 0.5
meas tran replica_sat find i(vddr) when v(taild)=$&sat_level cross=1
let replica_edge = 0.95 * replica_sat
meas tran edge_time when i(vddr)=$&replica_edge cross=1 from=90u
let needed_vsd = supply_v * (1 - (edge_time - 90u) / 4u)
let headroom = tail_vsd - needed_vsd
echo "tail_headroom_v = $&headroom"
.endc

.end
