jiaseg_power_stage bench: off-segment gates of the drawn stage at full drive

.include $ROOT/spice/jiaseg_lmatch.spice
.include $ROOT/benches/drive.inc

* SUPPLIES AND ENABLES
* The enables are ramps, because a step in an enable during a transient can stop ngspice with a
* time step too small.
vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
ven0 s0 0 {vdd}
ven1 s1 0 pwl(0 {vdd} 1 {vdd})
ven2 s2 0 pwl(0 {vdd} 1 {vdd})
ven3 s3 0 pwl(0 {vdd} 1 {vdd})
ven0b s0b 0 0
ven1b s1b 0 pwl(0 0 1 0)
ven2b s2b 0 pwl(0 0 1 0)
ven3b s3b 0 pwl(0 0 1 0)
vsense sense 0 {vdd}
vsenseb sense_enb 0 {vdd}
.csparam corner_vdd={vdd}

* STAGE AND LOAD
xdut gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50

* GATE BIAS
* A diode-connected 3/40 of the four segments at 3/40 of the 11 mA quiescent current, as the
* bias block's replica.
ibias vdd vg {11m * 3 / 40}
xbias vg vg 0 0 sg13_hv_nmos w=90u l=0.45u ng=12
xcbias vg 0 cap_cmim w=72u l=72u

* GATE DRIVE
* The driver's output: 27.4 ohm and the 16 pF coupling cap.
rsource drive coupling 27.4
xcouple coupling gbus cap_cmim w=104u l=104u

* THRESHOLD DEVICE
* A copy of one segment's common-source device, swept alone at the segments' quiescent drain.
vdcc dcc 0 dc 1.6
vgcc gcc 0 dc 0
xthreshold dcc gcc 0 0 sg13_hv_nmos w=300u l=0.45u ng=40

.control
setcs root = "$ROOT"
save v(rf_out) v(drive) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.d0) i(vdcc) v(gcc)

* CONSTANT-CURRENT THRESHOLD
* 100 nA times W/L at the quiescent drain voltage of the segments.
op
let drain = v(xdut.d0)
alter vdcc dc = $&drain
dc vgcc 0.2 1.2 2m
let target = -100n * 300 / 0.45
meas dc threshold find v(gcc) when i(vdcc)=$&target
set threshold = "$&threshold"
let threshold_mv = 1000 * threshold
echo "threshold_mv = $&threshold_mv"

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

* FULL DRIVE
* The macro's sweep: small signal, then down from past 1 dB of compression. Its levels are the
* open-circuit peak in dBm of a 50 ohm source, here behind the driver's 27.4 ohm.
set jump_cycles = 100
set fall_cycles = 40
source $root/benches/compression.ngs

* OFF-SEGMENT GATES
* One segment for 150 cycles, then two for 100, at full drive; peaks over the last 50 cycles.
if $full_drive_found eq 1
  let step_peak = sqrt(400 * 10^(($full_drive - 30) / 10))
  let ramp_start = $drive_time + 0.2n
  let ramp_end = ramp_start + 1n
  foreach enable ven1 ven2 ven3
    alter $enable pwl = [ 0 $&corner_vdd $&ramp_start $&corner_vdd $&ramp_end 0 ]
  end
  foreach enable ven1b ven2b ven3b
    alter $enable pwl = [ 0 0 $&ramp_start 0 $&ramp_end $&corner_vdd ]
  end
  let step_cycles = 150
  source $root/benches/drive.ngs
  let window_start = $drive_time - 50 * $period
  meas tran g1 max v(xdut.g1) from=$&window_start to=$drive_time
  meas tran g2 max v(xdut.g2) from=$&window_start to=$drive_time
  meas tran g3 max v(xdut.g3) from=$&window_start to=$drive_time
  let higher = (g1 + g2 + abs(g1 - g2)) / 2
  let peak_one = (higher + g3 + abs(higher - g3)) / 2

  let ramp_start = $drive_time + 0.2n
  let ramp_end = ramp_start + 1n
  alter ven1 pwl = [ 0 0 $&ramp_start 0 $&ramp_end $&corner_vdd ]
  alter ven1b pwl = [ 0 $&corner_vdd $&ramp_start $&corner_vdd $&ramp_end 0 ]
  let step_cycles = 100
  source $root/benches/drive.ngs
  let window_start = $drive_time - 50 * $period
  meas tran g2 max v(xdut.g2) from=$&window_start to=$drive_time
  meas tran g3 max v(xdut.g3) from=$&window_start to=$drive_time
  let peak_two = (g2 + g3 + abs(g2 - g3)) / 2

  * MARGIN
  let peak_gate = (peak_one + peak_two + abs(peak_one - peak_two)) / 2
  let margin = 1000 * ($threshold - peak_gate)
  let peak_one_mv = 1000 * peak_one
  let peak_two_mv = 1000 * peak_two
  echo "peak_off_gate_one_mv = $&peak_one_mv"
  echo "peak_off_gate_two_mv = $&peak_two_mv"
  echo "off_gate_margin_mv = $&margin"
end
.endc
.end
