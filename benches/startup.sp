reference start-up from a supply ramp
.options method=gear reltol=1e-4

vsupply vdd 0 pwl 0 0 1u {vdd}
xref ivb ivbr vb vbr vbpf ibias vbpf vdd 0 reference

* trim dac input diode, ammeter in series
vibias ibias ibias_dac 0
xdacdiode ibias_dac ibias_dac 0 0 sg13_lv_nmos w=2u l=1u

* dac copies into the vb stacks, near the typical calibrated code
iivb ivb_gate 0 500u
xivb_diode ivb_gate ivb_gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20
xivb_copy ivb ivb_gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20
iivbr ivbr_gate 0 500u
xivbr_diode ivbr_gate ivbr_gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20
xivbr_copy ivbr ivbr_gate vdd vdd sg13_lv_pmos w=200u l=1u ng=20

* follower current sources on vbpf: two followers and the replica's
vfollower follower_out 0 0.6
xfollowers follower_out vbpf vdd vdd sg13_lv_pmos w=752u l=0.3u ng=376

* calibration unit steered through the step ladder into vbr
xcal_unit ladder_top vbpf vdd vdd sg13_lv_pmos w=2u l=0.3u
xladder ladder_top vbr 0 rppd w=0.5u l=32u

* follower gates behind their bias resistors
xrb vb vb_gate 0 rppd w=0.5u l=400u
xcb vb_gate 0 cparasitic c=300f
xrbr vbr vbr_gate 0 rppd w=0.5u l=400u
xcbr vbr_gate 0 cparasitic c=300f

* wiring to the core
xwire_vb vb 0 cparasitic c=100f
xwire_vbr vbr 0 cparasitic c=100f
xwire_vbpf vbpf 0 cparasitic c=200f
xwire_ibias ibias 0 cparasitic c=100f

.control
save v(vb) v(vbr) vibias#branch @n.xref.xcore_ndiode.nsg13_lv_nmos[ids] @n.xref.xstart_bleed.nsg13_lv_pmos[ids] @n.xref.xstart_kick.nsg13_lv_nmos[ids]
tran 1n 4u 0 2n
let last = length(time) - 1
let iref_ua = @n.xref.xcore_ndiode.nsg13_lv_nmos[ids][last] * 1e6
let startup_ua = (abs(@n.xref.xstart_bleed.nsg13_lv_pmos[ids][last]) + abs(@n.xref.xstart_kick.nsg13_lv_nmos[ids][last])) * 1e6
let ibias_ua = vibias#branch[last] * 1e6
let vb_v = v(vb)[last]
let vbr_v = v(vbr)[last]

* last time after the ramp that vb is more than 1 mV from its final value
let vb_error = abs(v(vb) - vb_v)
let vb_outside = vb_error gt 1e-3
let late = (time - 1e-6) * vb_outside
let settle_ns = abs(vecmax(late)) * 1e9

echo iref_ua = $&iref_ua
echo startup_ua = $&startup_ua
echo ibias_ua = $&ibias_ua
echo vb_v = $&vb_v
echo vbr_v = $&vbr_v
echo settle_ns = $&settle_ns
.endc
.end
