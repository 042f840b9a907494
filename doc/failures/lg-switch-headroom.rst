Low-gain switches without gate drive at 1.62 V
==============================================

The low-gain mode is not in this version of the IP: its pin ``lg`` reaches only its kit buffer.
The two attempts below were simulated and drawn on a development copy of the core with the
low-gain branches, whose commits named here are not part of this history. The figures are from
``signoff sim`` runs of that copy, schematic or extracted as each paragraph says.

The low-gain feedback Rf_lg joins y to x through a MIM between two series switches. x and y sit
at 0.78 V at tt (0.80 to 0.82 V at ss_cold), so an NMOS switch with its gate at vdd has about
0.85 V of gate drive at 1.62 V, and its source 0.8 V above the substrate raises its threshold by
about 0.2 V.

The first cut used 20 um nfet_01v8 switches. Their on-resistance was 134 Ohm each at tt, 1.8 V,
so Rf_lg came to 370 Ohm in place of the intended 130 Ohm and the step was 8 dB. With LVT
switches of 60 um the on-resistance at 0.78 V was 29 Ohm at tt, 1.8 V, 69 Ohm at tt, 1.62 V and
264 Ohm at ss_cold, -40 C, 1.62 V (operating points of the schematic). A PMOS switch at the same
node is off, since its source lies 1 V below its body. A transmission gate therefore adds nothing.

With 100 um LVT switches and 34 Ohm of resistor the step lies between 10.2 and 11.7 dB at every
1.80 and 1.98 V point of the three corners, but 8.5 to 9.6 dB at tt and ff_hot at 1.62 V and 4.2
to 8.6 dB at ss_cold at 1.62 V (`signoff sim` of the sp bench at the three corners, schematic,
commit 7fb4dea). Keeping the whole
spread inside 10 to 14 dB needs the spread of the two switches to stay within about 60 Ohm, which
at ss_cold, 1.62 V, means about 500 um of switch on x and on y.

Attempt 1 left this open, with ``s21_lg_step`` on the pending list. The ways out that we saw:

* switches in their own p-well in deep n-well, with the body tied to the x or y side, which
  removes the body effect (about 0.2 V) at the cost of the well's capacitance on x and y;
* the switches moved to nodes near vss, with a MIM on both sides of the branch, at four times
  the MIM area for the same corner;
* a gain step taken elsewhere than at x and y, which DR37 does not describe.

Attempt 2: switches in deep n-well
----------------------------------

Magic's device procedures draw deep n-well (``sky130::deep_nwell_draw`` paints the well with its
n-well ring and taps), and a test cell with an LVT NMOS inside extracted its body as a node apart
from the substrate, so the fallback to a body at vss was not needed. Magic extracts no diode
between the p-well and the deep n-well, so neither the schematic nor the extraction carries that
junction (0.39 fF/um2 and 0.37 fF/um in the kit's ``pw2dn`` model).

Each series switch is an LVT NMOS in its own p-well. Its gate and its p-well are each fed through
59 kOhm of poly, from ``lg`` and from x or y, so that both float at RF. With the body at the
source the on-resistance of 100 um is 39 to 43 Ohm at ss, 1.62 V (116 Ohm with the body at vss),
and 6.8 to 14 Ohm at 1.98 V (operating points at 0.80 V, ``signoff sim`` of a scratch deck). The
switches of INV3_lg had the same fault, which attempt 1 had not seen: at ss_cold, -40 C, 1.62 V
the 4 um switch at y had about 2.9 kOhm in series with 240 fF of gate coupling, and with the new
series switches alone S11 in low gain was -6.8 dB and the step 8.5 dB there. ``xs3y`` (20 um) now shares the p-well of ``xsly``, and ``xs3f`` (16 um) has its own.

Step and match with 150 um at x and y and 34 Ohm of poly, worst point of each corner (schematic
of commit 582b83b, ``signoff sim build/lg_sch.toml sp stab --corner tt,ss_cold,ff_hot -j 3
--samples 0`` on a scratch configuration without the core's layout keys):

===============  ========  =====================  =====================  ====================
row              limit     tt                     ss_cold                ff_hot
===============  ========  =====================  =====================  ====================
s21_lg_step      >= 10 dB  10.48 (-40 C, 1.62 V)  10.04 (-40 C, 1.62 V)  10.40 (85 C, 1.62 V)
s21_lg_step_max  <= 14 dB  11.97 (85 C, 1.98 V)   12.26 (85 C, 1.98 V)   11.47 (85 C, 1.98 V)
s11_lg           <= -8 dB  -9.27 (85 C, 1.98 V)   -9.52 (85 C, 1.98 V)   -8.47 (85 C, 1.80 V)
===============  ========  =====================  =====================  ====================

100 um switches left the step at 9.42 dB at ss_cold, -40 C, 1.62 V. The poly part cannot move
the window to its middle: 25 Ohm (two bars in parallel) put the step at 11.4 to 15.1 dB and S11
at -6.0 dB at ff_hot, so 34 Ohm, one bar at its least length, stays.

The cost in the normal mode is the off capacitance at x and y. The active loop's margin at its
worst point, schematic:

======================  ========  =========  =========
loop_pm, degrees        main      attempt 1  attempt 2
======================  ========  =========  =========
ss_cold, -40 C, 1.98 V  53.75     50.52      51.64
ss_low, 85 C, 1.98 V    52.04     48.65      50.08
======================  ========  =========  =========

main is commit 6dcb5c3, attempt 1 commit 1c88207, attempt 2 commit 582b83b; ss_low is the ss
crossing of ``signoff/crossings.toml``, run from a copy without the core's layout keys.

On the extracted core the MIM's bottom plate ties the branch's middle to ground, and the off
switches then load x and y directly. A scratch copy with 0.6 pF from lm to vss stands in for it:
ss_cold, -40 C, 1.98 V gave 50.78 degrees with 150 um, 51.41 with 100 um and 51.81 with 60 um at
both ends. Removing devices one at a time in that copy split the loss as 0.44 degrees for
``xs3f``, 0.28 for ``xs3y``, 0.75 for 150 um at x alone and 1.17 for 150 um at y alone, 2.2 for
both. On the schematic, where the middle floats, the two off switches couple y back to x across
INV2: at the ff crossing, 85 C, 1.62 V, f3db falls from 1.762 to 1.704 GHz and NF rises from
4.906 to 4.928 dB (``signoff sim build/crossings_sch.toml sp stab noise --corner ss_low,ff_high
-j 2 --samples 0``). With the middle grounded the edge comes back (2.337 GHz at ff_hot, 85 C,
1.62 V, against 2.332 on main).

The extracted core of main had 48.0 degrees at ss_cold and 46.6 at the ss crossing, an edge of
1.526 GHz and NF of 4.952 dB at the ff crossing. Attempt 2 is expected to take about 2.5 to 3
degrees there, which the crossed loop margin cannot afford. The knobs
tried or weighed:

* switch size: 60 um at both ends still costs 1.1 degrees with the branch middle grounded, at
  2.5 times the on-resistance of 150 um;
* MIM orientation: either plate order grounds the middle through 36 pF, so it changes nothing
  for the normal mode;
* the snubber: in the runs of ``doc/extracted_margins.md`` 0.1 pF more of it bought 1.45
  degrees for 0.11 dB of NF at the ff crossing, and that row has 0.05 dB left.

The drawn core confirmed it. With every low-gain device in the layout (``doc/low_gain.md``,
extraction of commit a47ee63), the active loop has 42.87 degrees at ss_cold, 85 C, 1.98 V against
48.03 for main's extraction, and 41.39 at the ss crossing against 46.61. Both miss 45. Runs of the
same extraction as a scratch schematic split the 5.2 degrees at ss_cold: disconnecting the drains
of the two series switches gave 2.6 of them back, disconnecting all four low-gain switches 3.0.
The rest comes with the wiring. x, y and fb carry 35 to 38 fF more than on main, of which 12 fF
at x and at y lie between the switches' own drain and source fingers and bars. The step on the
extraction is 9.83 dB at ss_cold, -40 C, 1.62 V, and S11 in low gain is -7.41 dB at ff_hot, 85 C,
1.80 V.

The snubber was then tried on the drawn core, in scratch copies of ``ip/input_start.sp``. With
xcsn 22 um on a side (about 1.07 pF in place of 0.76) the loop had 47.6 degrees at ss_cold, 85 C,
1.98 V and 46.5 at the ss crossing, but NF at the ff crossing, 85 C, 1.62 V rose from 4.98 to
5.31 dB. With 25 um (1.39 pF) the loop had 50.9 and 50.5 degrees and NF 5.56 dB (``signoff sim``
of ``stab`` and ``noise`` at those points, extraction of commit a47ee63).

So the switches in deep n-well fix the step on the schematic, but the drawn switches cost the
normal mode more than its margins hold, and no least change that gives the margin back was
found. The way out that is left is the gain step taken elsewhere than at x and y.

A third plan, reviewed and not built
------------------------------------

The third plan took most of the step where switches carry only gate current: a transmission gate
in INV1's PMOS gate coupling and one in INV4's, opened with lg high so that both inverters lose
their PMOS gm at RF, and a small Rf_lg (about 900 Ohm) for the rest. A review that added the
plan's parts to copies of the extracted core's sp, stab and noise decks found that the switch in
INV1's gate path, on in the normal mode, adds its noise and a pole to the normal mode: NF 5.33 dB
and f3db 1.45 GHz at the ff crossing. The PMOS share removed less than predicted (3.5 to 4.2 dB a
stage), so the step spread from 8.3 to 12.1 dB (DR45 to DR49 of ``doc/design_review.rst``). The
plan was dropped before it was built. What the review leaves open is a step taken after the core
from a ratio of passives, with the second feedback inverter biased from vbp as a switched copy of
INV3.

Status: the low-gain mode stays out of the core until a third attempt keeps the normal mode's
active-loop margin. Its rows (``s21_lg_step``, ``s11_lg``, ``k_lg``, ``mu_lg``, ``loop_pm_lg``,
``buf_pm_lg``, ``nf_lg``, ``lg_move``, ``iip3_lg_step``, the start-up cases with lg high) and its
planted fault are not built in this version.
