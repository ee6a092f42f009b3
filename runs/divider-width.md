# trimamp: the trim DAC's divider against a width bias

The trim step is a fixed fraction of vdd set by the DAC's rppd divider. The
kit's corners vary the sheet resistance but model a fixed width bias
(w + 6 nm), so a width bias of the real process that the corners do not
cover moves dV through any divider that mixes bar widths. This record shows
the divider of one bar size against the mixed one.

## 1 Scratch run

The DAC's design bench `dac_lsb` (`benches/blocks/trimdac.toml`, schematic
DAC, `signoff sim benches/blocks/trimdac.toml dac_lsb --corner C`) was run on
a scratch copy of the project in which every divider bar of
`cells/trimdac.sp` had its width moved by -10 nm, 0 and +10 nm, on
2026-12-25. The mixed divider is `cells/trimdac.sp` of commit 3a7da11
(bars w=0.5u at the top and bottom, w=2u in the middle); the one-size
divider is that of commit 22b72f7 (222 bars w=1u l=28.7u, 4 in the middle).

The table gives the LSB printed by the bench (lsb_uv) in each case.

| Divider | Corner | -10 nm | 0 | +10 nm |
|---|---|---|---|---|
| mixed widths (3a7da11) | tt | 63.142 uV | 64.035 uV | 64.918 uV |
| one size (22b72f7) | tt | 64.079 uV | 64.079 uV | 64.079 uV |
| one size (22b72f7) | ss_cold | 58.253 uV | 58.253 uV | 58.253 uV |
| one size (22b72f7) | ff_hot | 70.125 uV | 70.125 uV | 70.125 uV |

The mixed divider moves the LSB by 1.4 % per 10 nm, most of the 63.0 to
65.0 uV window; the one-size divider does not move to the five digits
printed. The ss_cold and ff_hot lines run at their corner's supply and
temperature (3.0 V, -40 C and 3.6 V, 125 C), where the step follows vdd;
the locked step rows are judged at 27 C and 3.3 V (section 2).

## 2 The macro's dac bench after the change

`signoff sim signoff/trimamp.toml dac` on the one-size divider (extracted
core, the other blocks schematic), every corner at 27 C and 3.3 V:

| Corner | range_mv | step_uv | lsb_uv |
|---|---|---|---|
| tt | 4.0737 | 64.17 | 64.153 |
| ss_cold, ss_hot | 4.0715 | 64.14 | 64.118 |
| ff_cold, ff_hot | 4.076 | 64.20 | 64.189 |

Both locked rows hold (range at least 4 mV, step at most 65 uV). The
crossings are in `runs/crossings.md`.
