# A test input written for the search tests: a copy of the default design file, specs/column.toml,
# with a smaller search (five IC points, twelve survivors, three grid points) so that a test runs
# the search in seconds. The full search runs once, in CI's make size step.
[column]
gain = 4  # Cs / Cf
load = "500 fF"  # each output, as on the bench
wiring = "10.6 fF"  # each output, from the extracted core
step = "1 V"  # differential output
pedestal = "125 mV"  # reference line at the start of amplify
unit_capacitor = "100 fF"  # MIM
cf_units = 1

[timing]
row = "20 us"
autozero = "1 us"
non_overlap = "10 ns"
amplify = "2.5 us"
step_delay = "1 us"  # column step after the pedestal
refresh_cycles = 10  # preamble before the measured row, benches only
refresh_phase = "200 ns"  # each of phi1 and phi2 in a preamble cycle, between non-overlaps

[devices]
nfet_finger = "2 um"
pfet_finger = "4 um"
margin = "50 mV"  # above VDSsat

[cmfb]
cc = "50 fF"  # sense capacitor allowance: the search loads each output with cc and refresh
refresh = "50 fF"  # refresh capacitor allowance
start = "200 mV"  # output common mode off vcm before the preamble
residual = "5 mV"  # left after the preamble's refresh cycles
speed = 1  # common-mode loop crossover against the differential loop's, at least

[targets]
gain = "70 dB"  # over the output swing, at every grid point
settling = "0.5 us"
offset = "1 mV"  # input-referred sigma
phase_margin_autozero = "60 deg"  # autozero loop through the gates, predicted at every grid point

[search]
ic_low = 0.1
ic_high = 10
ic_points = 5  # log-spaced
pair_shortest = "0.5 um"
shortest = "1 um"  # sources, sinks, cascodes and tail
survivors = 12  # cores solved in full
solve_limit = 80000  # core and leg solves in one run
passes = 5  # bias passes
gain_allowance = "1 dB"  # above the gain target, for the error of the predicted gain against ngspice
grid = ["ss 125 C 1.62 V", "fs 125 C 1.62 V", "ff 125 C 1.98 V"]
