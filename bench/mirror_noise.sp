Tobiq mirror device noise against shot noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Bias one unit of the OTA's first-stage mirror (XM3A), diode-connected
VG g 0 DC 0.5 AC 1
VS s 0 DC 0.287
VSENSE g d DC 0
XM3 d g s 0 sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
HSENSE out 0 VSENSE 1

.control
set num_threads=1

* Set up the corners. The process shifts are those of nfet_01v8 in the kit's
* tt, ss and ff libraries. Current and source level are XM3A's at the psrr
* bench's operating point (schematic) at tt_1v80_27C, ss_1v62_85C, ff_1v98_0C
* and ss_1v62_0C.
let vth0_shift = vector(4)
let vth0_shift[0] = 0
let vth0_shift[1] = 0.015
let vth0_shift[2] = -0.015
let vth0_shift[3] = 0.015
let u0_scale = vector(4)
let u0_scale[0] = 1
let u0_scale[1] = 0.98
let u0_scale[2] = 1.02
let u0_scale[3] = 0.98
let vsat_scale = vector(4)
let vsat_scale[0] = 1
let vsat_scale[1] = 0.9
let vsat_scale[2] = 1.1
let vsat_scale[3] = 0.9
let celsius = vector(4)
let celsius[0] = 27
let celsius[1] = 85
let celsius[2] = 0
let celsius[3] = 0
let unit_current = vector(4)
let unit_current[0] = 240e-9
let unit_current[1] = 234e-9
let unit_current[2] = 273e-9
let unit_current[3] = 190e-9
let sink_level = vector(4)
let sink_level[0] = 0.287
let sink_level[1] = 0.324
let sink_level[2] = 0.279
let sink_level[3] = 0.252
let ratio = vector(4)
let drain = 0
let corner = 0

repeat 4
  * Switch the model corner. The tables live in the const plot, since every
  * analysis opens a plot of its own.
  let shift = const.vth0_shift[const.corner]
  let mobility = const.u0_scale[const.corner]
  let saturation = const.vsat_scale[const.corner]
  let temperature = const.celsius[const.corner]
  let target = const.unit_current[const.corner]
  let sink = const.sink_level[const.corner]
  alterparam sw_vth0_sky130_fd_pr__nfet_01v8 = $&shift
  alterparam sw_u0_sky130_fd_pr__nfet_01v8 = $&mobility
  alterparam sw_vsat_sky130_fd_pr__nfet_01v8 = $&saturation
  reset
  option temp = $&temperature
  alter vs dc = $&sink
  echo "mirror_noise: vth0 shift $&shift V, u0 x $&mobility, vsat x $&saturation, $&temperature C"

  * Find the gate level for the unit's current.
  dc vg 0.3 1.2 0.5m
  meas dc gate when i(vsense)=$&target
  echo "mirror_noise: gate at $&gate V, source at $&sink V"
  alter vg dc = $&gate
  op
  let const.drain = i(vsense)
  let threshold = @m.xm3.msky130_fd_pr__nfet_01v8[vth]
  echo "mirror_noise: drain $&const.drain A, vth $&threshold V"

  * Compare the drain noise at 1 MHz with 2qI.
  noise v(out) vg lin 1 1meg 1meg
  setplot noise1
  let shot = 2 * 1.602176634e-19 * const.drain
  let const.ratio[const.corner] = onoise_spectrum * onoise_spectrum / shot
  let share = const.ratio[const.corner]
  echo "mirror_noise: drain noise $&onoise_spectrum A/rtHz, $&share times 2qI"
  destroy all
  let const.corner = const.corner + 1
end

echo "mirror_noise: ratio to 2qI at 1 MHz at tt 27 C, ss 85 C, ff 0 C, ss 0 C"
print const.ratio
.endc
.end
