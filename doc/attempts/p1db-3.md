# p1db, attempt 3: gain repair

What changed: the driver slices are 240 um at the 40:1 bias ratio, every slice stays on, V_G
carries 8 pF and Rb is 250 ohm, and the sweep falls from past compression so that every step is
settled (design review, findings 13 and 22).

Run: `signoff run signoff/jiaseg.toml` in the work tree (rf bench at every corner, schematic),
stopped after the rf runs.

Figure: P1dB 13.99 dBm at tt, 13.59 dBm at ff_hot and 14.28 dBm at ff_cold (met), but 11.50 dBm at
ss_hot, with 4.7 dB of small-signal gain there. The ss_cold run stopped at the switch to two
segments (a step in a held enable; now a ramp).

Analysis so far: at ss_hot the output stops rising near 12.2 dBm. The stage alone, its bus driven
by an ideal sine, reaches 13.2 dBm at 0.9 V of bus amplitude there (hand run at ss_hot with V_G
for 11 mA), so the driver is what runs out: at 2.3 V its 40 ohm pull-up drops about 1.2 V at the
mean current of full drive and clips the 1.1 V of drain swing that 0.9 V on the bus needs through
the coupling cap. A lower pull-up resistance gives headroom but costs gain at every corner, and a
wider stage lowers its knee but loads the bus. The row stays in signoff/pending.

The CI run of commit 0b057de (clean clone, every corner) gave 14.00 dBm at tt, 11.55 dBm at ss_hot,
14.04 dBm at ss_cold, 13.60 dBm at ff_hot and 14.23 dBm at ff_cold.
