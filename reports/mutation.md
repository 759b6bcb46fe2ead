# Seeded mutation of the I-V reduction and the .ibs writer

## 1. Draw

Twelve single-line mutants of erpadcurves/iv.py and erpadcurves/ibis/writer.py were drawn with seed 7519, at random over the lines where a small operator change applies. Each was rebuilt from the stored sweeps and run against the fast tests. Eight were caught, one was equivalent to the code, and three survived although an input exists on which they differ from it.

The draw kept the three survivors with the inputs that tell them apart, but not the lines of the other nine mutants or the tests that caught them, so those nine cannot be listed here. The next draw must record all twelve, one line each, so that two draws can be compared.

## 2. Survivors and the tests that catch them

Each survivor was applied again to a copy of the project and run against the tests of its module: the two iv.py mutants against tests/test_iv.py and tests/test_models.py, the writer mutant against tests/test_ibis.py and tests/test_ibis_vt.py. Each passed every one of those tests that existed before this change and now fails exactly the test listed, while the project passes it.

| Mutant | Line as mutated | Input that tells it apart | Caught by |
|---|---|---|---|
| The first Vcc-axis fit takes its budget from the Vcc axis's own curves instead of the pad-voltage axis's error (iv.py, fit_both) | `best = (rows_v, fit_axis(axes[1], *bounds(axes[1], axis_error(axes[1], rows_v))))` | Vcc = 2 mV, pad voltages -2, 0, 2 and 4 mV, [Pulldown] -40, 0, 0, 0 uA and [POWER Clamp] 0, 0, -70, 0 uA: r = 0.550 against 0.267 | tests/test_iv.py::test_first_vcc_fit_takes_the_pad_axis_error |
| The grid tolerance refuses a value exactly 1e-6 of a step off the grid (iv.py, ticks) | `if np.any(np.abs(scaled - np.round(scaled)) >= 1e-6):` | 2 nV off the 2 mV grid, refused by the mutant and taken by the project; 2.1 nV refused by both | tests/test_iv.py::test_grid_tolerance_of_a_millionth_of_a_step |
| The line-length error names the line before the long one (writer.py, write) | `for number, line in enumerate(lines):` | a [Notes] line of 121 characters at line 8, named as line 7 by the mutant | tests/test_ibis.py::test_line_length_limit_names_the_line |

The same tests also hold the other side of each limit: the reduction stays within r <= 0.5 with the row sets of the project (pad axis -2 and 4 mV, Vcc axis -2, 0, 2 and 4 mV), -2 nV and 2 nV are taken on both sides of zero, and a 120-character line is written and read back.
