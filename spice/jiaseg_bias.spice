.subckt jiaseg_bias vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref

* REFERENCE
* The PMOS mirror is 20 fingers of 0.5/4 um a side, so such a finger carries I0/20. A DAC finger
* of 0.5/1.55 um carries about 2.6 I0/20, and the DAC's I_unit is 512 of them, about 0.57 mA. The
* first cut's 16 reference fingers put the trim codes from 12 (ff_hot) to 149 (ss_cold), only 12
* from the bottom. With the replica at 3/40, fingers of 1.33 um put the nominal codes at 33
* (ff_hot) to 163 (ss_cold); 1.55 um raises them into the middle of the range.
* The degeneration is rppd and rsil in series. With rppd alone I0 rose about 0.2%/K, and the held
* code let the quiescent current drift from -11% at -40 C to +17% at 105 C. rsil's +3100 ppm/K
* over about half of the resistance cancels that rise. With the code trimmed at 27 C and 2.5 V and
* then held, the quiescent current now reads 11.01 to 11.26 mA from -40 to 105 C at tt, at ss and
* 2.3 V, and at ff and 2.7 V. The trim bench finds codes 76 (ff_cold), 124 (tt) and 166 (ss_cold),
* and 66 to 181 over three mismatch samples at each of these corners.
* The NMOS pair is 4 um long, twice the first cut, because the drain of xnwide follows vdd and its
* channel-length modulation gave I0 most of its supply dependence.
xpmirror nbias pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=20 ; 20 unit fingers
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=20 ; 20 unit fingers
xndiode nbias nbias vss vss sg13_hv_nmos w=8u l=4u ng=1 ; long channel, low output conductance
xnwide pbias nbias degeneration vss sg13_hv_nmos w=32u l=4u ng=4 ; 4x ndiode
xrbias degeneration tempco vss rppd w=1u l=25.3u ; 6.6 kohm at +170 ppm/K
xrtempco tempco vss vss rsil w=1u l=49u b=20 ; 7.3 kohm at +3100 ppm/K, I0 of 8.6 uA with xrbias

* START-UP
* Once the reference runs, xnsense returns the pull-up's current into the degeneration resistor
* rather than to vss. That current grows with vdd and lowers I0 by about 3% for 0.2 V more supply,
* which offsets the power stage's own rise of about 3% (its mirror drains follow vdd_pa through the
* cascode). The pull-up's length sets this share, and its fall with temperature is part of what
* the rsil share cancels.
xpstart start vss vdd vdd sg13_hv_pmos w=0.5u l=25u ; pull-up, 0.6 to 1.5 uA over the corners
xnsense start nbias degeneration vss sg13_hv_nmos w=2u l=0.45u ; overpowers pull-up
xnkick pbias start vss vss sg13_hv_nmos w=1u l=0.45u ; pulls pbias off vdd

* CURRENT DAC
* Every bit mirror stays on and its current is steered to vg or dumped, so pbias sees a fixed gate
* load and does not kick when a bit changes.
* The replica runs at 3/40 of the stage's quiescent current, three times the first cut's. A rise
* in drive pulls the driver's drain down by up to 0.9 V, and the coupling capacitor's charge
* must return through Rb from vg, which can source only the DAC current: at 1/40 the bus settled
* with a time constant near 25 ns, and 40 cycles after a 2 dB fall the output still read 0.5 dB
* high (hand runs at tt). Four times the current settled twice as fast but put the idle current
* above 20 mA in some tt samples, and the DAC's dumped half is paid at any code. The DAC fingers
* are 1.55 um long instead of 4 um, so that the larger current loads pbias less than before and
* the start-up time is kept.
* Steering and dump switches: their bulk is vdd, so body effect leaves them little overdrive, and
* the first cut's 4 um bit-7 switch dropped 0.97 V at 206 uA and left the bit-7 mirror in triode at
* 2.3 V and 105 C, so the DAC fell from code 127 to 128. Each switch is three times the width that
* then kept 0.42 V over saturation at code 255, 2.3 V, 105 C (benches/dac.sp checks every code).
* The dump switch matches its steering switch, so the bit node moves little when the bit changes.
xpfixed vg pbias vdd vdd sg13_hv_pmos w=128u l=1.55u ng=256 ; 256 fingers, half I_unit

* bit 0
xpbit0 bit0 pbias vdd vdd sg13_hv_pmos w=1.5u l=1.55u ng=3 ; 3 unit fingers
xpon0 vg d0b bit0 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; steers to the replica
xpdump0 vss d0 bit0 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; dumps when the bit is low

* bit 1
xpbit1 bit1 pbias vdd vdd sg13_hv_pmos w=3u l=1.55u ng=6 ; 6 unit fingers
xpon1 vg d1b bit1 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; steers to the replica
xpdump1 vss d1 bit1 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; dumps when the bit is low

* bit 2
xpbit2 bit2 pbias vdd vdd sg13_hv_pmos w=6u l=1.55u ng=12 ; 12 unit fingers
xpon2 vg d2b bit2 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; steers to the replica
xpdump2 vss d2 bit2 vdd sg13_hv_pmos w=3u l=0.45u ng=3 ; dumps when the bit is low

* bit 3
xpbit3 bit3 pbias vdd vdd sg13_hv_pmos w=12u l=1.55u ng=24 ; 24 unit fingers
xpon3 vg d3b bit3 vdd sg13_hv_pmos w=6u l=0.45u ng=3 ; steers to the replica
xpdump3 vss d3 bit3 vdd sg13_hv_pmos w=6u l=0.45u ng=3 ; dumps when the bit is low

* bit 4
xpbit4 bit4 pbias vdd vdd sg13_hv_pmos w=24u l=1.55u ng=48 ; 48 unit fingers
xpon4 vg d4b bit4 vdd sg13_hv_pmos w=12u l=0.45u ng=3 ; steers to the replica
xpdump4 vss d4 bit4 vdd sg13_hv_pmos w=12u l=0.45u ng=3 ; dumps when the bit is low

* bit 5
xpbit5 bit5 pbias vdd vdd sg13_hv_pmos w=48u l=1.55u ng=96 ; 96 unit fingers
xpon5 vg d5b bit5 vdd sg13_hv_pmos w=24u l=0.45u ng=3 ; steers to the replica
xpdump5 vss d5 bit5 vdd sg13_hv_pmos w=24u l=0.45u ng=3 ; dumps when the bit is low

* bit 6
xpbit6 bit6 pbias vdd vdd sg13_hv_pmos w=96u l=1.55u ng=192 ; 192 unit fingers
xpon6 vg d6b bit6 vdd sg13_hv_pmos w=48u l=0.45u ng=6 ; steers to the replica
xpdump6 vss d6 bit6 vdd sg13_hv_pmos w=48u l=0.45u ng=6 ; dumps when the bit is low

* bit 7
xpbit7 bit7 pbias vdd vdd sg13_hv_pmos w=192u l=1.55u ng=384 ; 384 unit fingers
xpon7 vg d7b bit7 vdd sg13_hv_pmos w=96u l=0.45u ng=12 ; steers to the replica
xpdump7 vss d7 bit7 vdd sg13_hv_pmos w=96u l=0.45u ng=12 ; dumps when the bit is low

* REPLICA
xnreplica vg vg vss vss sg13_hv_nmos w=90u l=0.45u ng=12 ; 3/40 of power stage
xcvg vg vss cap_cmim w=72u l=72u ; 8 pF, about 20 mV of the bus RF through Rb, and a pole near 1 ns

* DRIVER BIAS
* A constant-transconductance reference. At a constant current a slice's gm fell from 19.8 mS at
* ff_cold to 10.7 mS at ss_hot, and the four-segment gain spread 7.2 dB over the corners. Here
* xndeg, four times xndrive, runs at the same current as xndrive through the mirror, so their
* gate-source voltages differ by the drop on xrdeg; that fixes xndrive's gm near 1/R of an rppd,
* and the slices, 24 times xndrive on the same vdrv, copy it 24-fold. Their gain, gm times
* the rppd load, then holds over process and temperature: it spans 1.40 to 1.53 over the corners,
* against 1.39 to 2.08 at constant current with the earlier 117 ohm loads (driver_bias bench), and
* the current rises at the hot corners, where mobility falls. The devices are 0.45 um long like the
* slices, so that the slice copies the gm the loop sets and not only its current.
* The loop also follows the rppd corner, and there it overshoots: with the loads 18% lower at bcs
* it raised the current by 36% at 105 C and 2.3 V, which left the slices at an overdrive where
* they expand less, and the chain's P1dB fell to 12.84 dBm at ss with bcs passives. xrdeg is
* therefore longer than the loads alone would ask (p1db attempt 10), and longer again for the
* wider slices of p1db attempt 12, which hold the same gm at a lower current.
* xpinj adds a current into xrdeg that grows with the supply and with the PMOS's strength, and
* lowers the loop's current by about twice as much. It cancels most of the slices' rise with
* supply through their drains' channel-length modulation (the driver draws 5.31 to 5.52 mA from
* 2.3 to 2.7 V at tt, driver_bias bench, against a rise of 12% without it in hand runs), and it takes the ff corners'
* current down, where both stages have the most gain. It carries about a quarter of xrdeg's
* current at tt. A 2/2 um injector collapsed the loop at tt and 2.7 V and at ff_cold (gain
* attempt 3), and the 2.5 um one left the cold corners' gm nearest the row's floor once xrdeg grew.
xpdmirror vdrv pdrv vdd vdd sg13_hv_pmos w=40u l=2u ng=10 ; 1:1 mirror, 2 um long against its drain's swing with vdd
xpddiode pdrv pdrv vdd vdd sg13_hv_pmos w=40u l=2u ng=10 ; wide enough to leave xndeg in saturation at 2.3 V, ss_hot
xndrive vdrv vdrv vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ; 1/24 of a driver slice, at the slice's current density
xndeg pdrv vdrv dsrc vss sg13_hv_nmos w=48u l=0.45u ng=8 ; four times xndrive, K = 4
xrdeg dsrc vss vss rppd w=2u l=12.6u ; R of the loop, sets the slice's gm and the driver's current; 1.2 times the 10.5 um of 240 um slices
xpinj dsrc vss vdd vdd sg13_hv_pmos w=1u l=3.5u ; supply and process compensation, see above
xcvdrv vdrv vss cap_cmim w=36.5u l=36.5u ; 2 pF, absorbs the slices' gate charge through their 5 kohm feeds

* Start-up: the loop also rests at zero current. xpdstart pulls dstart up until vdrv rises past
* xndsense's threshold, and dstart pulls pdrv down through xndkick, which turns the mirror on.
xpdstart dstart vss vdd vdd sg13_hv_pmos w=0.5u l=25u ; pull-up, 0.6 to 1.5 uA over the corners
xndsense dstart vdrv vss vss sg13_hv_nmos w=2u l=0.45u ; overpowers the pull-up once vdrv runs
xndkick pdrv dstart vss vss sg13_hv_nmos w=1u l=0.45u ; pulls pdrv off vdd

* SENSE RESISTORS
xrsense vdd sense vss rsil w=2u l=50.4u b=3 ; 727 ohm
xrref vdd ref vss rsil w=2u l=50.4u b=3 ; matches xrsense

* WIRE ESTIMATES
xwire_vg vg vss cparasitic c=10f ; wire estimate
xwire_vdrv vdrv vss cparasitic c=10f ; wire estimate
xwire_sense sense vss cparasitic c=5f ; wire estimate
xwire_ref ref vss cparasitic c=5f ; wire estimate

.ends
