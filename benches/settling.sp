jiaseg settling bench: the chain at code 128 after a jump to 11 dBm and a fall of 0.5 dB

.include $ROOT/benches/drive.inc

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
itemp 0 temp_sense 1m
rtemp temp_sense 0 1k tc1=1m

* DRIVER
rsource drive rf_in 50
xdrv rf_in gbus vdd 0 vdrv jiaseg_driver

* LOAD
* The drawn stage with four segments on, then the match and 50 ohm.
xps gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
vs3 s3 0 {vdd}
vs0b s0b 0 0
vs1b s1b 0 0
vs2b s2b 0 0
vs3b s3b 0 0
vsenseb sense_enb 0 {vdd}

* BIAS
* The bias block in mission mode at code 128, the middle of the trim range. The driver's own
* bias comes from the reference alone, so the code only sets the stage's quiescent point.
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 {vdd}
vd0b d0b 0 {vdd}
vd1b d1b 0 {vdd}
vd2b d2b 0 {vdd}
vd3b d3b 0 {vdd}
vd4b d4b 0 {vdd}
vd5b d5b 0 {vdd}
vd6b d6b 0 {vdd}
vd7b d7b 0 0
xbias vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref jiaseg_bias

.control
setcs root = "$ROOT"
save v(drive) v(gbus) v(rf_out) v(vg) v(vdd) v(temp_sense)

* CONDITIONS
op
let run_temp = 27 + (v(temp_sense) - 1) / 1m
let run_vdd = v(vdd)
echo "run_temp_c = $&run_temp"
echo "run_vdd_v = $&run_vdd"

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

* STEPS
* A jump from small signal to about the rf sweep's first level, then one of its 0.5 dB falls,
* each held far longer than the sweep holds them.
set period = 408.1632653e-12
set drive_index = 0
set drive_peak = 0
set drive_time = 0
set drive_cycles = 0
let step_peak = sqrt(400 * 10^((-25 - 30) / 10))
let step_cycles = 40
source $root/benches/drive.ngs
let step_peak = sqrt(400 * 10^((11 - 30) / 10))
let step_cycles = 1200
source $root/benches/drive.ngs
let step_peak = sqrt(400 * 10^((10.5 - 30) / 10))
let step_cycles = 600
source $root/benches/drive.ngs
wrdata settling.txt v(drive) v(gbus) v(rf_out) v(vg)
quit 0
.endc
.end
