jiaseg dac bench: the bias block's V_G at every code 0 to 255

* The bias block alone, as the macro wires it: vg and vdrv carry no DC load (Rb and the driver gates),
* sense and ref sit on their rsil resistors with nothing else (the sense replica and iref_trim are
* off in mission mode). A dc sweep of one bench source sets every code in turn, and behavioural
* sources turn it into the eight bits and their complements at {vdd} levels, as the level shifters do.

.include $ROOT/spice/jiaseg_bias.spice

vdd vdd 0 {vdd}
vcode code 0 dc 0

* bit k = floor(code / 2^k) mod 2; the 0.5 keeps floor off the sweep's rounding
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd0b d0b 0 v = {vdd} - v(d0)
bd1b d1b 0 v = {vdd} - v(d1)
bd2b d2b 0 v = {vdd} - v(d2)
bd3b d3b 0 v = {vdd} - v(d3)
bd4b d4b 0 v = {vdd} - v(d4)
bd5b d5b 0 v = {vdd} - v(d5)
bd6b d6b 0 v = {vdd} - v(d6)
bd7b d7b 0 v = {vdd} - v(d7)

xbias vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref jiaseg_bias

.control
* tight tolerances: one code step moves V_G by 0.3 to 1 mV
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(vg) v(vdd) v(xbias.bit0) v(xbias.bit1) v(xbias.bit2) v(xbias.bit3) v(xbias.bit4) v(xbias.bit5)
+ v(xbias.bit6) v(xbias.bit7)
dc vcode 0 255 1
let n = length(v(vg))
let vgs = v(vg)
let falling = 0
let k = 1
while k lt n
  if vgs[k] lt vgs[k - 1]
    let falling = falling + 1
    echo "falling step at code $&k"
  end
  let k = k + 1
end
let vgmin = vecmin(vgs)
let vgmax = vecmax(vgs)
* source-drain voltage of the bit mirrors at code 255, where every bit is steered to V_G and V_G is
* highest; their saturation voltage is about 0.25 V at -40 C and 0.40 V at 105 C
let vsd = v(vdd)[n - 1] - v(xbias.bit0)[n - 1]
foreach b 1 2 3 4 5 6 7
  let vsdb = v(vdd)[n - 1] - v(xbias.bit$b)[n - 1]
  if vsdb lt vsd
    let vsd = vsdb
  end
end
echo "codes = $&n"
echo "mirror_vsd_min_v = $&vsd"
echo "falling_steps = $&falling"
echo "vg_min_v = $&vgmin"
echo "vg_max_v = $&vgmax"
.endc
.end
