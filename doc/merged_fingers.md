# The extracted core with its fingers merged

Magic writes each finger of the core's transistors as a device of its own: 384 MOS fingers of
5 um (and a few of 10 um), against 40 devices in the schematic. A bench that holds the whole
circuit spent most of its time in those fingers' model equations: the chain deck took 46 s and the
start-up ramp deck 318 s at tt on an idle core.

`make layout` now runs `signoff extract signoff/sloop_core.toml sloop_core`, which matches the
layout to the schematic and writes Magic's netlist, and then `layout/merge_fingers.py`, which
writes build/extracted/sloop_core_merged.spice. The configurations sloop_front and crossings and the
large-signal benches name that file as the core's extraction (`extracted` in the core's
`[[cell]]`); signoff matches it to the schematic again before each run (netgen: "Circuits match
uniquely") and its cells.spice says "extracted by the project". The core's own configuration,
signoff/sloop_core.toml, still simulates Magic's netlist as written.

## What the merge keeps

- Fingers with the same model, gate, bulk, w and l between the same two nets become one instance
  with m = N and mult = N. ngspice's m gives N equal fingers in parallel; the kit divides its
  threshold mismatch by sqrt(l w mult), so one draw has the spread of the mean of N independent
  fingers. The sample values of a mismatch run differ from the per-finger netlist's, their
  distribution does not.
- Each finger keeps its width. The kit's threshold shift has terms in 1/w and 1/(w l), and its
  sheet resistance a term in nf/w, so the schematic's w = 225 um, nf = 45 input device is not the
  same device as 45 fingers of 5 um: at tt, Vds = 0.9 V, Vgs = 0.7 V, the former conducts
  1.290 mA and the latter 0.961 mA, and m = 45 with w = 5 gives 0.961 mA, as the fingers do
  (a one-transistor deck run by hand on this machine).
- A finger drawn with drain and source exchanged is turned, its ad, pd and as, ps exchanged; each
  instance has the mean junction area and perimeter of its fingers, so that with m they add up to
  Magic's. Resistors, capacitors and the 80 wiring capacitances are copied unchanged.

The merged netlist has 12 MOS instances for 384 fingers. tests/test_merge_fingers.py holds known
answers for three fingers, one of them turned, and a line with a parameter the merge does not
handle, which must fail.

## The same figures in half the time

Runs of `signoff sim signoff/sloop_front.toml ... --corner tt --samples 0` on the merged netlist
against the clean-clone CI run of 4aa6e47 on Magic's netlist, both extracted:

| bench, tt | Magic's netlist | merged | run time, idle core |
|---|---|---|---|
| sp, nine points | S21 19.8006 dB, S11 -17.2954 dB, f3db 2.28273 GHz | 19.8006 dB, -17.2954 dB, 2.28274 GHz | 7 s for all nine |
| chain | 39 cycles, offset 0.536 mV, gain 19.617 dB, idd 8.944 mA | 39, 0.536 mV, 19.630 dB, 8.944 mA | 46 s to 21 s |
| startup | settle 542.525 ns, stuck 504.775 ns, dip 439.875 ns, 2 switches | the same to the picosecond | 318 s to 155 s (ramp deck) |

The runs of Magic's netlist on an idle core were timed by running each deck of the CI run's
folders again by hand with signoff's ngspice settings.

## Mismatch rows

Whole CI runs on clean clones: 6623fde on Magic's netlist and cf664dc on the merged one. The
draws differ, so the samples differ one by one, and the spreads agree within what 20 samples
can tell.

| row | Magic's netlist | merged |
|---|---|---|
| `offset_pre`, 20 samples at tt | 0.39 to 9.11 mV | 0.63 to 11.29 mV |
| source detector margin, mean and sigma, tt / ss_cold / ff_hot | 61.61 / 55.24 / 68.24 mV, 3.74 / 3.86 / 3.54 mV | 60.17 / 53.78 / 66.83 mV, 2.98 / 3.08 / 3.10 mV |
| fine source, mean and sigma | 82.53 mV, 8.06 mV | 84.46 mV, 9.32 mV |
| sink, mean and sigma, tt / ss_cold / ff_hot | 79.89 / 62.89 / 95.01 mV, 3.49 / 3.59 / 3.48 mV | 79.60 / 62.70 / 94.67 mV, 4.33 / 3.99 / 4.89 mV |

The sink's sigma at ff_hot (4.89 mV) now lies close to its 5 mV row. The sink and its detector
are unchanged, and the core's rest point, which is in every margin, now draws its mismatch once
a device instead of once a finger.

## CI time

The clean-clone run of cf664dc took 417 s against 840 and 1041 s before. Its slowest runs were
the startup bench at 188 to 199 s a corner (a third of its time-out is 600 s) and the model bench
at ss_cold, 109 s.
