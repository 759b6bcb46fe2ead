# s2ibis hybrid against full subtraction

## 1. Scheme

The hybrid is written by `python3 -m erpadcurves models --subtraction s2ibis` from the same corner sessions as the full-subtraction files, with no new simulation. [Pulldown] is the enabled-low sweep less [GND Clamp] below 0 V, the sweep as simulated from 0 V to Vcc, and a straight line through the points at Vcc and five sweep steps below it (Vcc - 0.1 V) above Vcc. [Pullup] is made the same way in Vcc - V with [POWER Clamp]. The method, section 8, gives the scheme in full.

## 2. CI sample

The next table comes from the CI run of commit 7069348 (`CI=true bash .ci/run` in a clean clone with an empty HOME, passed in 1554 s). The largest difference is the hybrid table less the full-subtraction table over -Vcc to 2Vcc, at a voltage in the table's own terms (pad voltage for [Pulldown], Vcc - V for [Pullup]). The r is that of the hybrid file's summed tables, read back, against the enabled sweep that the table serves, at the pad voltage given.

| Configuration | Table | Corner | Largest difference (mA) | At (V) | r of the sums | At pad (V) | File |
|---|---|---|---|---|---|---|---|
| strong | [Pulldown] | ff_n40C_3v60 | -42.621 | 7.200 | 0.887 | 7.200 | gpiov2.ibs |
| strong | [Pulldown] | ss_125C_3v00 | 3.181 | 5.400 | 0.801 | 4.184 | gpiov2.ibs |
| strong | [Pulldown] | tt_025C_3v30 | -8.532 | 6.580 | 0.549 | 4.228 | gpiov2.ibs |
| strong | [Pullup] | ff_n40C_3v60 | -7.175 | 6.840 | 0.497 | 2.060 | gpiov2.ibs |
| strong | [Pullup] | ss_125C_3v00 | -6.763 | 6.000 | 0.802 | -0.908 | gpiov2.ibs |
| strong | [Pullup] | tt_025C_3v30 | -8.112 | 6.580 | 0.537 | 4.224 | gpiov2.ibs |
| slow | [Pulldown] | ff_n40C_3v60 | -42.621 | 7.200 | 0.887 | 7.200 | gpiov2.ibs |
| slow | [Pulldown] | ss_125C_3v00 | 3.181 | 5.400 | 0.801 | 4.184 | gpiov2.ibs |
| slow | [Pulldown] | tt_025C_3v30 | -8.532 | 6.580 | 0.549 | 4.228 | gpiov2.ibs |
| slow | [Pullup] | ff_n40C_3v60 | -7.175 | 6.840 | 0.497 | 2.060 | gpiov2.ibs |
| slow | [Pullup] | ss_125C_3v00 | -6.763 | 6.000 | 0.802 | -0.908 | gpiov2.ibs |
| slow | [Pullup] | tt_025C_3v30 | -8.112 | 6.580 | 0.537 | 4.224 | gpiov2.ibs |
| pullup | [Pulldown] | ff_n40C_3v60 | -42.621 | 7.200 | 0.887 | 7.200 | gpiov2.ibs |
| pullup | [Pulldown] | ss_125C_3v00 | 3.181 | 5.400 | 0.801 | 4.184 | gpiov2.ibs |
| pullup | [Pulldown] | tt_025C_3v30 | -8.532 | 6.580 | 0.549 | 4.228 | gpiov2.ibs |
| pullup | [Pullup] | ff_n40C_3v60 | -1.234 | 7.200 | 1.193 | -0.488 | gpiov2.ibs |
| pullup | [Pullup] | ss_125C_3v00 | -0.810 | 6.000 | 3.837 | 4.040 | gpiov2.ibs |
| pullup | [Pullup] | tt_025C_3v30 | -1.020 | 6.580 | 1.913 | 4.096 | gpiov2.ibs |

The pull-down departs most above Vcc, where the straight line from the saturated driver misses the rise of the full-subtraction table towards 2Vcc (42.6 mA short at 7.2 V, ff -40 C). The pull-up departs most at the far end of its extension, Vcc - V = 2Vcc (pad at -Vcc). The three configurations share one pull-down, so their [Pulldown] rows agree. The summed tables still hold r below 1 for the strong and slow models, because the clamps dominate where the extension departs. The pullup configuration's I/O model does not: its pull-up is a resistor of about 5 kOhm, so the GND clamp's current above Vcc, which the hybrid leaves in [Pullup] and [GND Clamp] alike, counts twice against a current of a few hundred uA (r = 3.84 at 4.04 V, ss 125 C).

## 3. Release build

One release build of the same code (`make release`) wrote the hybrids of the four files. The worst r of the hybrid's sums over its nine corners was 0.887 for the strong and slow models (ff_n40C_3v60, [Pulldown], 7.2 V) and 6.62 for the pullup configuration's model (ff_125C_3v60, [Pullup], 4.6 V). The largest difference from full subtraction was that of the CI sample, 42.6 mA in [Pulldown] at 7.2 V, ff_n40C_3v60.

## 4. QA

No QA rule finds anything in the hybrid files of either build (reports/qa.md). The rules look at each file alone, and the hybrid's tables are monotonic in sum, finite, full range and ordered, so its departure shows only against the sweeps.
