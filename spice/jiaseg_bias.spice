.subckt jiaseg_bias vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref

* REFERENCE
* The PMOS mirror is 20 fingers of 0.5/4 um a side, so such a finger carries I0/20. A DAC unit is
* two fingers of 0.5/2 um, about 4 I0/20, and the DAC's I_unit is 512 units, about 0.88 mA. The
* first cut's 16 reference fingers put the trim codes from 12 (ff_hot) to 149 (ss_cold), only 12
* from the bottom; 20 moved them to about 36..208.
xpmirror nbias pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=20 ; 20 unit fingers
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=10u l=4u ng=20 ; 20 unit fingers
xndiode nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1 ; about 0.2 V overdrive
xnwide pbias nbias degeneration vss sg13_hv_nmos w=16u l=2u ng=4 ; 4x ndiode
xrbias degeneration vss vss rppd w=1u l=59u ; sets I0 to 8.6 uA

* START-UP
xpstart start vss vdd vdd sg13_hv_pmos w=0.5u l=40u ; weak pull-up, under 1 uA
xnsense start nbias vss vss sg13_hv_nmos w=2u l=0.45u ; overpowers pull-up
xnkick pbias start vss vss sg13_hv_nmos w=1u l=0.45u ; pulls pbias off vdd

* CURRENT DAC
* Every bit mirror stays on and its current is steered to vg or dumped, so pbias sees a fixed gate
* load and does not kick when a bit changes.
* The replica runs at a tenth of the stage's quiescent current, four times the first cut's. A rise
* in drive pulls the driver's drain down by up to 0.9 V, and the 10 pF coupling capacitor's charge
* must return through Rb from vg, which can source only the DAC current: at a fortieth the bus
* settled with a time constant near 25 ns and a 2 dB step needed some 250 cycles to come within
* 0.05 dB; at a tenth a 0.5 dB step is within 0.05 dB after 40 cycles (hand runs at tt). The
* units are 2 um long, so that four times the current keeps the first cut's gate area on pbias
* and its start-up time.
* Steering and dump switches: their bulk is vdd, so body effect leaves them little overdrive, and
* the first cut's 4 um bit-7 switch dropped 0.97 V at 206 uA and left the bit-7 mirror in triode at
* 2.3 V and 105 C, so the DAC fell from code 127 to 128. Each switch is four times the width that
* then kept 0.42 V over saturation at code 255, 2.3 V, 105 C (benches/dac.sp checks every code).
* The dump switch matches its steering switch, so the bit node moves little when the bit changes.
xpfixed vg pbias vdd vdd sg13_hv_pmos w=256u l=2u ng=512 ; 256 units, half I_unit

* bit 0
xpbit0 bit0 pbias vdd vdd sg13_hv_pmos w=3u l=2u ng=6 ; 3 units
xpon0 vg d0b bit0 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; steers to the replica
xpdump0 vss d0 bit0 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; dumps when the bit is low

* bit 1
xpbit1 bit1 pbias vdd vdd sg13_hv_pmos w=6u l=2u ng=12 ; 6 units
xpon1 vg d1b bit1 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; steers to the replica
xpdump1 vss d1 bit1 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; dumps when the bit is low

* bit 2
xpbit2 bit2 pbias vdd vdd sg13_hv_pmos w=12u l=2u ng=24 ; 12 units
xpon2 vg d2b bit2 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; steers to the replica
xpdump2 vss d2 bit2 vdd sg13_hv_pmos w=4u l=0.45u ng=4 ; dumps when the bit is low

* bit 3
xpbit3 bit3 pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=48 ; 24 units
xpon3 vg d3b bit3 vdd sg13_hv_pmos w=8u l=0.45u ng=4 ; steers to the replica
xpdump3 vss d3 bit3 vdd sg13_hv_pmos w=8u l=0.45u ng=4 ; dumps when the bit is low

* bit 4
xpbit4 bit4 pbias vdd vdd sg13_hv_pmos w=48u l=2u ng=96 ; 48 units
xpon4 vg d4b bit4 vdd sg13_hv_pmos w=16u l=0.45u ng=4 ; steers to the replica
xpdump4 vss d4 bit4 vdd sg13_hv_pmos w=16u l=0.45u ng=4 ; dumps when the bit is low

* bit 5
xpbit5 bit5 pbias vdd vdd sg13_hv_pmos w=96u l=2u ng=192 ; 96 units
xpon5 vg d5b bit5 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; steers to the replica
xpdump5 vss d5 bit5 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; dumps when the bit is low

* bit 6
xpbit6 bit6 pbias vdd vdd sg13_hv_pmos w=192u l=2u ng=384 ; 192 units
xpon6 vg d6b bit6 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; steers to the replica
xpdump6 vss d6 bit6 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; dumps when the bit is low

* bit 7
xpbit7 bit7 pbias vdd vdd sg13_hv_pmos w=384u l=2u ng=768 ; 384 units
xpon7 vg d7b bit7 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; steers to the replica
xpdump7 vss d7 bit7 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; dumps when the bit is low

* REPLICA
xnreplica vg vg vss vss sg13_hv_nmos w=96u l=0.45u ng=16 ; 1/10 of power stage
xcvg vg vss cap_cmim w=72u l=72u ; 8 pF, about 20 mV of the bus RF through Rb, and a pole near 1 ns

* DRIVER BIAS
xpdrive vdrv pbias vdd vdd sg13_hv_pmos w=142u l=4u ng=284 ; 284 unit fingers, 120 uA, so vdrv absorbs the slices' gate charge in a few ns
xndrive vdrv vdrv vss vss sg13_hv_nmos w=24u l=0.45u ng=4 ; 1/10 of a driver slice
xcvdrv vdrv vss cap_cmim w=36.5u l=36.5u ; 2 pF

* SENSE RESISTORS
xrsense vdd sense vss rsil w=2u l=50.4u b=3 ; 727 ohm
xrref vdd ref vss rsil w=2u l=50.4u b=3 ; matches xrsense

* WIRE ESTIMATES
xwire_vg vg vss cparasitic c=10f ; wire estimate
xwire_vdrv vdrv vss cparasitic c=10f ; wire estimate
xwire_sense sense vss cparasitic c=5f ; wire estimate
xwire_ref ref vss cparasitic c=5f ; wire estimate

.ends
