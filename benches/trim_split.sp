jiaseg trim split bench: the trim error taken apart at held codes, without the logic

* The macro with its logic pins held by bench sources, as the stability bench holds them, so that
* dc sweeps can run (see jiaseg_split below). Four segments on. A dc sweep of every code in trim mode gives the comparator's
* input difference v(iref_trim) - v(sense); the code where it crosses zero is what an ideal
* comparator with no settling error would find, unquantised (code_cross). A second sweep in mission
* mode gives the segments' quiescent current at every code, and at code_cross (iq_cross_ma). With
* the sense replica off, a probe current of iref through each rsil gives their ratio. Then
*   iq_cross / 11 mA - 1        = replica ratio error + rsil error  (iq_cross_error_pct)
*   rsil_error_pct              = r_ref / r_sense - 1
*   ratio_error_pct             = iq_cross / (16 I_sense at the crossing) - 1
* and the trim bench's code against code_cross gives the comparator's error and the quantisation.

.include $ROOT/spice/jiaseg.spice

* A copy of jiaseg (spice/jiaseg.spice) whose bias block takes its DAC bits at vdd levels from bench
* ports and brings out the sense node, while the DAC level shifters stay in place with their inputs held low. A level shifter is a
* latch, and flipping eight of them at every point of a dc sweep needs gmin stepping and takes
* minutes. The instances stand in the same order as in jiaseg, so that a mismatch sample draws the
* same devices as the same sample of the trim bench.
.subckt jiaseg_split rf_in rf_out vdd_pa vdd vddd vss iref_trim
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 seg0 seg1 seg2 seg3 sense_en cmp_clk cmp_out
+ b0 b1 b2 b3 b4 b5 b6 b7 b0b b1b b2b b3b b4b b5b b6b b7b sense

* LEVEL SHIFTERS
xlsd0 dac0 d0 d0b vdd vddd vss jiaseg_level_shifter
xlsd1 dac1 d1 d1b vdd vddd vss jiaseg_level_shifter
xlsd2 dac2 d2 d2b vdd vddd vss jiaseg_level_shifter
xlsd3 dac3 d3 d3b vdd vddd vss jiaseg_level_shifter
xlsd4 dac4 d4 d4b vdd vddd vss jiaseg_level_shifter
xlsd5 dac5 d5 d5b vdd vddd vss jiaseg_level_shifter
xlsd6 dac6 d6 d6b vdd vddd vss jiaseg_level_shifter
xlsd7 dac7 d7 d7b vdd vddd vss jiaseg_level_shifter
xlss0 seg0 s0 s0b vdd vddd vss jiaseg_level_shifter
xlss1 seg1 s1 s1b vdd vddd vss jiaseg_level_shifter
xlss2 seg2 s2 s2b vdd vddd vss jiaseg_level_shifter
xlss3 seg3 s3 s3b vdd vddd vss jiaseg_level_shifter
xlsse sense_en se seb vdd vddd vss jiaseg_level_shifter
xlsck cmp_clk ck ckb vdd vddd vss jiaseg_level_shifter

* BIAS AND TRIM
xbias vdd vss b0 b1 b2 b3 b4 b5 b6 b7 b0b b1b b2b b3b b4b b5b b6b b7b vg vdrv sense iref_trim jiaseg_bias
xcmp vdd vddd vss sense iref_trim ck se cmp_out jiaseg_comparator

* SIGNAL PATH
xdrv rf_in gbus vdd vss vdrv jiaseg_driver
xps gbus vg drain vdd_pa vdd vss s0 s1 s2 s3 s0b s1b s2b s3b sense seb jiaseg_power_stage
xlm drain rf_out vdd_pa vss jiaseg_lmatch

.ends jiaseg_split

.param iq_target=11m
.param itarget={iq_target / 16}

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
itest iref_trim 0 dc {itarget}
iprobe sense 0 dc 0
rload rf_out 0 50
rsource rf_in 0 50
vseg0 seg0 0 {vddd}
vseg1 seg1 0 {vddd}
vseg2 seg2 0 {vddd}
vseg3 seg3 0 {vddd}
vsen sense_en 0 {vddd}
vck cmp_clk 0 0

vcode code 0 dc 0
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 0
vdac5 dac5 0 0
vdac6 dac6 0 0
vdac7 dac7 0 0
bd0 b0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 b1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 b2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 b3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 b4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 b5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 b6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 b7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

bi0 b0b 0 v = {vdd} - v(b0)
bi1 b1b 0 v = {vdd} - v(b1)
bi2 b2b 0 v = {vdd} - v(b2)
bi3 b3b 0 v = {vdd} - v(b3)
bi4 b4b 0 v = {vdd} - v(b4)
bi5 b5b 0 v = {vdd} - v(b5)
bi6 b6b 0 v = {vdd} - v(b6)
bi7 b7b 0 v = {vdd} - v(b7)

xdut rf_in rf_out vdd_pa vdd vddd 0 iref_trim
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 seg0 seg1 seg2 seg3 sense_en cmp_clk cmp_out
+ b0 b1 b2 b3 b4 b5 b6 b7 b0b b1b b2b b3b b4b b5b b6b b7b sense jiaseg_split

.control
option reltol=1e-5 vntol=1e-8
save v(sense) v(iref_trim) v(vdd) i(vpa) v(xdut.xps.dr) v(xdut.xps.d0) v(xdut.drain)
* each analysis makes a new plot, so figures pass from one to the next as variables

* TRIM MODE: comparator input at every code
dc vcode 0 255 1
let diff = v(iref_trim) - v(sense)
let n = length(diff)
let k = 1
let cross = -1
while k lt n
  if diff[k - 1] lt 0
    if diff[k] ge 0
      let cross = k - 1 + diff[k - 1] / (diff[k - 1] - diff[k])
    end
  end
  let k = k + 1
end
if cross lt 0
  echo "trim split: the comparator input never crosses zero"
  quit 1
end
let k0 = floor(cross)
let f = cross - k0
let drop = v(vdd)[0] - ((1 - f) * v(sense)[k0] + f * v(sense)[k0 + 1])
let vsense = (1 - f) * v(sense)[k0] + f * v(sense)[k0 + 1]
let step = 1000 * (diff[k0 + 1] - diff[k0])
let vdr = (1 - f) * v(xdut.xps.dr)[k0] + f * v(xdut.xps.dr)[k0 + 1]
let vd0 = (1 - f) * v(xdut.xps.d0)[k0] + f * v(xdut.xps.d0)[k0 + 1]
let vdrain = v(xdut.drain)[k0]
let iqt = -((1 - f) * i(vpa)[k0] + f * i(vpa)[k0 + 1])
set code_cross = "$&cross"
set k0 = "$&k0"
set f = "$&f"
set drop = "$&drop"
set vsense = "$&vsense"
set step = "$&step"
set vdr = "$&vdr"
set vd0 = "$&vd0"
set vdrain = "$&vdrain"
set iqt = "$&iqt"

* MISSION MODE: quiescent current at every code
alter vsen dc = 0
dc vcode 0 255 1
let k0 = $k0
let f = $f
let iq = -((1 - f) * i(vpa)[k0] + f * i(vpa)[k0 + 1])
let iqstep = 100 * (i(vpa)[k0 + 1] / i(vpa)[k0] - 1)
let iqmid = -1000 * i(vpa)[128]
set iq = "$&iq"
set iqstep = "$&iqstep"
set iqmid = "$&iqmid"

* RSIL: the sense replica off, iref through each resistor
* 11 mA / 16, as itarget
set itarget = 687.5e-6
alter vcode dc = 0
alter iprobe dc = $itarget
op
let r_sense = (v(vdd) - v(sense)) / $itarget
let r_ref = (v(vdd) - v(iref_trim)) / $itarget

let isense = $drop / r_sense
let iq = $iq
let iq_cross_ma = 1000 * iq
let iq_cross_error_pct = 100 * (iq / 11m - 1)
let rsil_error_pct = 100 * (r_ref / r_sense - 1)
let ratio_error_pct = 100 * (iq / (16 * isense) - 1)
let trim_mode_shift_pct = 100 * ($iqt / iq - 1)
echo "code_cross = $code_cross"
echo "iq_cross_ma = $&iq_cross_ma"
echo "iq_cross_error_pct = $&iq_cross_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "rsil_error_pct = $&rsil_error_pct"
echo "trim_mode_shift_pct = $&trim_mode_shift_pct"
echo "iq_step_pct = $iqstep"
echo "iq_mid_ma = $iqmid"
echo "cmp_step_mv = $step"
echo "vsense_v = $vsense"
echo "vdrain_v = $vdrain"
echo "vds_sense_v = $vdr"
echo "vds_seg_v = $vd0"
.endc
.end
