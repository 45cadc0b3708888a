** mcml_bias testbench
* ----------------------------------------------------------------------------
* bias.sp   mcml_bias replica swing, settling and VBP loop margin
* ----------------------------------------------------------------------------

* Loop probe amplitudes.  The probes sit inside the cell, between the servo
* output stage and the rest of VBP, and exist only in the netlist copy that
* python -m yomdel.bench.bias writes, so this deck runs through that command.
* The command also sets the unit sizes of the load (load_tail_*, load_gate_*).
.param loop_v=0 loop_i=0

* Supply and IREF ramp together from a zero state
.param ramp=10n

* Largest load of one slice: 240 tail units with their two unit-load gates
* each on VBP, lumped at the far end of the longest Metal3 line that the slice
* rule allows (3.6 mm per bias net, 0.2 um wide), in eight equal segments
.param load_units=240
.param line_um=3600               line_ohm_um=0.52  line_ff_um=0.10
.param tail_drain=0.35            gate_drop=0.26
.param seg_ohm={line_ohm_um*line_um/8}
.param seg_cap={line_ff_um*line_um/8*1e-15}

* ----------------------------------------------------------------------------
* Supply, references and cells
* ----------------------------------------------------------------------------

Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

Iref_bare vdd iref_bare dc 10u pwl(0 0 {ramp} 10u)
Xbare iref_bare vbn_bare vbp_bare vdd 0 mcml_bias

Iref_load vdd iref_load dc 10u pwl(0 0 {ramp} 10u)
Xload iref_load vbn_load vbp_load vdd 0 mcml_bias

* ----------------------------------------------------------------------------
* Slice load on Xload
* ----------------------------------------------------------------------------

* drains of the loading tails and of the loading pmos gates
Btail_drain ld_td 0 v = min({tail_drain}, v(vdd))
Bgate_drain ld_gd 0 v = max(v(vdd) - {gate_drop}, 0)

Rn1 vbn_load ln1 {seg_ohm}
Rn2 ln1 ln2 {seg_ohm}
Rn3 ln2 ln3 {seg_ohm}
Rn4 ln3 ln4 {seg_ohm}
Rn5 ln4 ln5 {seg_ohm}
Rn6 ln5 ln6 {seg_ohm}
Rn7 ln6 ln7 {seg_ohm}
Rn8 ln7 ln8 {seg_ohm}
Rp1 vbp_load lp1 {seg_ohm}
Rp2 lp1 lp2 {seg_ohm}
Rp3 lp2 lp3 {seg_ohm}
Rp4 lp3 lp4 {seg_ohm}
Rp5 lp4 lp5 {seg_ohm}
Rp6 lp5 lp6 {seg_ohm}
Rp7 lp6 lp7 {seg_ohm}
Rp8 lp7 lp8 {seg_ohm}

Cn1 ln1 0 {seg_cap}
Cn2 ln2 0 {seg_cap}
Cn3 ln3 0 {seg_cap}
Cn4 ln4 0 {seg_cap}
Cn5 ln5 0 {seg_cap}
Cn6 ln6 0 {seg_cap}
Cn7 ln7 0 {seg_cap}
Cn8 ln8 0 {seg_cap}
Cp1 lp1 0 {seg_cap}
Cp2 lp2 0 {seg_cap}
Cp3 lp3 0 {seg_cap}
Cp4 lp4 0 {seg_cap}
Cp5 lp5 0 {seg_cap}
Cp6 lp6 0 {seg_cap}
Cp7 lp7 0 {seg_cap}
Cp8 lp8 0 {seg_cap}

Xtail8 ld_td ln8 0 0 sg13_lv_nmos w={load_tail_w} l={load_tail_l} ng={load_tail_ng} m={load_units}
Xgate8 ld_gd lp8 vdd vdd sg13_lv_pmos w={load_gate_w} l={load_gate_l} ng=1 m={2*load_units}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control

* settled point at full supply
op
let replica_swing_v = v(vdd) - v(xbare.rep)
let final_vbn_bare = v(vbn_bare)
let final_vbp_bare = v(vbp_bare)
let final_vbn_load = v(ln8)
let final_vbp_load = v(lp8)

* supply and IREF ramp from a zero state; a net that ends outside its band
* never settled, whatever its last crossing says
tran 0.5n 3u
let last = length(time) - 1
let start_n_bare = abs(v(vbn_bare)[0])
let start_n_load = abs(v(ln8)[0])
let start_p_bare = abs(v(vbp_bare)[0])
let start_p_load = abs(v(lp8)[0])
let start_vbn_v = (start_n_bare + start_n_load + abs(start_n_bare - start_n_load)) / 2
let start_vbp_v = (start_p_bare + start_p_load + abs(start_p_bare - start_p_load)) / 2
let band_vbn_bare = abs(v(vbn_bare) - op1.final_vbn_bare) - 0.01 * op1.final_vbn_bare
let band_vbp_bare = abs(v(vbp_bare) - op1.final_vbp_bare) - 0.01 * op1.final_vbp_bare
let band_vbn_load = abs(v(ln8) - op1.final_vbn_load) - 0.01 * op1.final_vbn_load
let band_vbp_load = abs(v(lp8) - op1.final_vbp_load) - 0.01 * op1.final_vbp_load
meas tran enter_vbn_bare when band_vbn_bare=0 cross=last
meas tran enter_vbp_bare when band_vbp_bare=0 cross=last
meas tran enter_vbn_load when band_vbn_load=0 cross=last
meas tran enter_vbp_load when band_vbp_load=0 cross=last
let end_vbn_bare = band_vbn_bare[last]
let end_vbp_bare = band_vbp_bare[last]
let end_vbn_load = band_vbn_load[last]
let end_vbp_load = band_vbp_load[last]

* loop gain by double injection, voltage then current
alterparam loop_v=1
reset
ac dec 20 100 10g
let return_v_bare = -v(xbare.vbp_ota) / v(vbp_bare)
let return_v_load = -v(xload.vbp_ota) / v(vbp_load)
alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 20 100 10g
let probe_bare = i(v.xbare.vloop_probe)
let probe_load = i(v.xload.vloop_probe)
let return_i_bare = probe_bare / (1 - probe_bare)
let return_i_load = probe_load / (1 - probe_load)
let loop_bare = (ac1.return_v_bare * return_i_bare - 1) / (ac1.return_v_bare + return_i_bare + 2)
let loop_load = (ac1.return_v_load * return_i_load - 1) / (ac1.return_v_load + return_i_load + 2)
let gain_bare = abs(loop_bare)
let gain_load = abs(loop_load)
let phase_bare = 180 / pi * cph(loop_bare)
let phase_load = 180 / pi * cph(loop_load)
meas ac unity_bare when gain_bare=1 fall=1
meas ac unity_load when gain_load=1 fall=1
meas ac lag_bare find phase_bare at=unity_bare
meas ac lag_load find phase_load at=unity_load
meas ac low_gain_bare find gain_bare at=100
meas ac low_gain_load find gain_load at=100

* figures, copied into this plot so that they print without a plot name
let replica_swing_v = op1.replica_swing_v
let settle_vbn_bare_ns = 1e9 * tran1.enter_vbn_bare
let settle_vbp_bare_ns = 1e9 * tran1.enter_vbp_bare
let settle_vbn_load_ns = 1e9 * tran1.enter_vbn_load
let settle_vbp_load_ns = 1e9 * tran1.enter_vbp_load
let outside_vbn_bare_v = tran1.end_vbn_bare
let outside_vbp_bare_v = tran1.end_vbp_bare
let outside_vbn_load_v = tran1.end_vbn_load
let outside_vbp_load_v = tran1.end_vbp_load
let phase_margin_bare_deg = 180 + lag_bare
let phase_margin_load_deg = 180 + lag_load
let unity_bare_hz = unity_bare
let unity_load_hz = unity_load
let loop_gain_bare = low_gain_bare
let loop_gain_load = low_gain_load
let start_vbn_v = tran1.start_vbn_v
let start_vbp_v = tran1.start_vbp_v
let settle_vbn_ns = (settle_vbn_bare_ns + settle_vbn_load_ns + abs(settle_vbn_bare_ns - settle_vbn_load_ns)) / 2
let settle_vbp_ns = (settle_vbp_bare_ns + settle_vbp_load_ns + abs(settle_vbp_bare_ns - settle_vbp_load_ns)) / 2
let settle_ns = (settle_vbn_ns + settle_vbp_ns + abs(settle_vbn_ns - settle_vbp_ns)) / 2
let phase_margin_deg = (phase_margin_bare_deg + phase_margin_load_deg - abs(phase_margin_bare_deg - phase_margin_load_deg)) / 2
print replica_swing_v settle_ns phase_margin_deg
print settle_vbn_bare_ns settle_vbp_bare_ns settle_vbn_load_ns settle_vbp_load_ns
print outside_vbn_bare_v outside_vbp_bare_v outside_vbn_load_v outside_vbp_load_v
print start_vbn_v start_vbp_v settle_vbn_ns settle_vbp_ns
print phase_margin_bare_deg phase_margin_load_deg unity_bare_hz unity_load_hz
print loop_gain_bare loop_gain_load
.endc

.end
