# Seeds: the start-up and the restart over many mismatch draws at the cold skewed corners

Design review R18 found the start-up and the restart after the zero state overshooting at -40 C
over mismatch seeds. crossings/seeds.toml (kept outside signoff/, so CI does not run it; `make
seeds`) runs, at process ss and sf with the passives (res and cap) low, -40 C, at 1.62 and 1.98 V:

- the startup bench after the 1 ms supply ramp over 200 fixed mismatch seeds: VREF's final value
  (a false state would end outside 0.94 to 1.06 V) and its largest value on the way up;
- the whole self-test (selftest bench: 10 us ramp, the sequencer's gate view) over 50 seeds: the
  verdict and VREF's largest value from the zero state's end to BUSY's fall (the restart).

bgr's four leaves are extracted from their drawn layout (netlist column: configured); the window
monitor is its schematic. The self-test runs 50 seeds a case, not 200: a run takes 20 to 30 s
against 2 to 4 s for the start-up alone.

## The last run

The table below and the list of every figure under it are written by tools/results.py from the
run named in its first line (`make seeds`).

<!-- results:begin -->
<!-- results:end -->
