Design review
=============

The plan was reviewed before any circuit was designed, and again by reading it against the
specification. Each finding below gives the failing case, its severity, what was done and the
run that covers it. Figures named here come from the schematic, as run by the benches in
``signoff/sloop_front.toml``. DR1 to DR12 are the findings of the first review, DR13 to DR16
those of the second, DR17 to DR20 are faults that the first transistor runs exposed in the plan
itself, and DR21 to DR24 come from a review of the design as built, which added parasitic
capacitors, blockers and detector mismatch to copies of the benches. DR25 to DR30 come from a
review of the first build, which ran the start-up at a 20 ps step, the crossed corners, a second
mismatch draw and two-tone transients at tt. DR31 to DR34 come from the review of the drawn core's
partition and from its extraction. Figures of DR31 on are from the extracted core unless a row says
otherwise. DR35 to DR39 come from the review of the plan beyond the specification (linearity,
power-down and low-gain modes), and DR40 to DR43 from a review of the drawn build with slow supply
ramps, mismatch at the corners and the large-signal figures of a datasheet. DR45 to DR49 come
from the review of a third low-gain plan, which was not built (``doc/failures/lg-switch-headroom.rst``),
and DR50 to DR53 from a review of the power-down as built, which ran copies of its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Self-biased inverters at ss, 1.62 V, -40 C keep 4 to 11 % of their current, and S21 and
       S11 fail.
     - blocks s21, s11
     - Every gain-path PMOS gate is coupled through MIM and biased from ``ip/bias.sp``, so the
       NMOS gm follows the bias loop. INV3's PMOS is coupled through 15 fF, about its own gate
       capacitance, so it adds half its gm.
     - ``sp``, ``noise`` at the 27 points of each corner; ``chain`` at ss_cold
   * - DR2
     - With rfin open the active loop is a ring of three inverters with about 11 degrees of
       margin.
     - blocks mu, k
     - 1.8 pF of MIM on the input and a 100 Ohm, 0.3 pF snubber move the crossover below the
       x and y poles and keep the input resistance positive above the band.
     - ``stab.loop_pm_deg`` at 27 points a corner
   * - DR3
     - Loop figures without a unity crossing are undefined.
     - blocks buf_pm, loop_pm
     - The Tian probe runs from 1 kHz to 50 GHz with the port open. Without a crossing the
       script prints 180 degrees and the peak gain; a loop still above unity at 50 GHz fails.
     - ``tests/test_measure.py`` (one-pole loop of 0.8, three-pole loop of 10, garbled input)
   * - DR4
     - DC blocks sized for 10 MHz charge through INV3 alone and settle in about 2 us.
     - blocks startup, offset
     - Transient benches use 300 pF. INV3 is too small to charge even that in time, so two
       start-up boosters now do it (DR18).
     - ``startup`` (four cases); ``chain`` raises en during the ramp
   * - DR5
     - One settle cycle per bit into a DC-blocked load misreads bit 4.
     - blocks offset
     - 300 pF couplings and two settle cycles per bit, 39 of 64 cycles.
     - ``chain.cal_cycles``, ``chain.offset_mv``
   * - DR6
     - Comparator kickback on rep biases the trip by 35 mV or more.
     - blocks centred, offset
     - 2 pF MIM on rep; input RC filters in the comparator.
     - ``benches/cmp_trip.sp`` fed through 30 and 400 Ohm
   * - DR7
     - Noise at z is under-referred; NF reaches 4.9 to 5.6 dB at ss, 85 C, 1.62 V.
     - can block nf
     - The core gain is now about 15, so the buffer's noise is divided by its square and INV4
       can be small (0.3 mA). INV1 carries 2.7 mA.
     - ``noise.nf_db`` at 27 points a corner
   * - DR8
     - Node z is the dominant pole, and the edge falls to 1.66 GHz at ss_cold.
     - can block f3db
     - The high core gain lets the buffer be small, so z is light; the edge is set by the core.
     - ``sp.f3db_ghz`` at 27 points a corner
   * - DR9
     - The PMOS gate networks set start-up at 1 MHz.
     - blocks startup
     - The plan's 3 MHz was tried and left the output coupling slow to charge, because a rising
       z lifts INV5's PMOS gate for 53 ns at a time. The gate networks now turn over near
       10 MHz (16 ns), well below the band.
     - ``startup``
   * - DR10
     - A start-up bench from zero nodes starts the bias even without its start-up device.
     - start-up proof missing
     - A case begins in the zero-current state with the supply held (DR15). The planted fault
       ``bias_no_startup`` must fail it.
     - ``startup``; fault ``bias_no_startup``, which fails ``bias_start`` of the bias bench
   * - DR11
     - INV4 copies INV3's current at unequal drain voltages.
     - can block offset, centred
     - One NMOS density, one length and one finger width (5 um) for INV1 to INV5 and the
       replica. Finger width matters because the kit's models bin by it.
     - ``chain.offset_pre_mv``; ``chain.offset_mv`` at each corner
   * - DR12
     - The trim step spreads 1.2 to 2.3 mV if the unit is sized at tt.
     - degrades margin
     - The unit is sized at ss_cold. The bias loop runs in weak to moderate inversion, so its
       current follows T/R rather than 1/(mu Cox R^2); the step is measured, not assumed.
     - ``chain.trim_step_mv`` and ``chain.trim_range_mv`` at each corner
   * - DR13
     - The core's DC loop has a second stable state with rfin at vdd: x collapses, INV2 turns
       off and Rf times INV2's current leaves y below Vgs_n.
     - blocks every row after a supply dip
     - Shown on the first cut at all three corners. Rf times INV2's current (470 Ohm, 3 mA) now
       exceeds Vgs_n at every corner, so with x low y is high and INV3 discharges rfin.
     - ``startup.settle_stuck_ns``, ``startup.settle_dip_ns`` (project rows)
   * - DR14
     - Binding RF rows are never run on the extracted core.
     - blocks sign-off after layout
     - The core is drawn (``layout/sloop_core.py``), and ``signoff/sloop_front.toml`` and
       ``signoff/crossings.toml`` give it its layout key, so every transistor bench that holds it
       simulates Magic's extraction; its wire-load estimates went with that change.
     - ``signoff/sloop_core.toml`` (DRC, LVS, extraction); every row of the two configurations
   * - DR15
     - The zero-current start-up case ramps the supply, which pulls vbp down through the PMOS
       junctions and starts the generator without its start-up device.
     - start-up proof missing
     - The case holds the supply at its corner value from t = 0, with vbp at vdd and the
       generator's NMOS gate at 0 V.
     - ``startup`` (case held); fault ``bias_no_startup``
   * - DR16
     - With en rising with the supply, the first comparison may come before rfout settles.
     - can block offset
     - en may rise only once vdd has reached 1.62 V; the chain bench raises it at that moment.
     - ``chain``
   * - DR17
     - With a 50 Ohm source the active feedback turns the input resistance negative at 4 to
       6 GHz (S11 above 0 dB, K below 1).
     - blocks k, mu
     - The input snubber of 100 Ohm and 0.3 pF. An internal snubber at x or y did not help.
     - ``sp.k_min``, ``sp.mu_min``
   * - DR18
     - INV3 (tens of uA) alone charges the 300 pF input coupling: 2 to 3 us of settling.
     - blocks startup
     - Start-up boosters in ``ip/input_start.sp`` drive rfin toward its operating point and
       carry no current at rest. They were first switched sources on y, which formed a limit
       cycle (DR25), and are now proportional sources and a sink on rfin with a fine source on
       yg.
     - ``startup`` (ramp, held, stuck and supply-dip cases), ``window``
   * - DR19
     - Channel-length modulation at L = 0.15 makes the core PMOS currents spread 4x over the
       corners while the vbp diode sits at its own Vsg.
     - blocks idd margin, DR13 at ss_cold
     - vbp is set by a replica inverter held at the core's drain voltage.
     - ``bias`` bench, ``pmos_density_ua_um`` at each corner
   * - DR20
     - A booster that keeps running past its window overshoots rfin and starts the other.
     - limit cycle
     - The 2 ns filter did not stop it: the switched boosters still burst at about 400 MHz
       (DR25). The proportional boosters of DR25 have no relay, and their switchings are counted.
     - ``startup.switches``, ``startup.switches_dip``
   * - DR21
     - The active-loop margin is 49.1 degrees at ss, 85 C, 1.98 V, and extra wiring capacitance
       at x and y costs about 1 degree for every 20 fF on both; 80 fF leaves 45.05 degrees.
     - can block loop_pm after extraction
     - INV1 and INV2 abut at x, and the finger wiring was cut (DR33), but the extracted x and y
       still carry about 100 fF each to the rails and the margin fell below 45 degrees (DR34).
       The snubber change of DR34 restored it: 47.4 degrees at ss_cold, 85 C, 1.98 V and 45.9 at
       the ss crossing, on the extracted core in the CI run of the README.
     - ``stab`` on the extracted core at every point; ``signoff/crossings.toml``
   * - DR22
     - INV3's 15 fF PMOS coupling is a divider that parasitics on g3 move: 10 fF more takes S11
       at ff, 85 C, 1.62 V from -10.8 to -9.9 dB.
     - degrades the s11 margin
     - g3 is drawn within INV3's column and carries 11 fF on the extracted core, and the
       coupling is now 75 fF (DR28), so the divider moves far less. S11 is -12.0 dB at ff_hot,
       85 C, 1.62 V and -9.4 dB at the ff crossing on the extracted core.
     - ``sp`` on the extracted core at every point; ``signoff/crossings.toml``
   * - DR23
     - The small source booster tripped 30 mV below y's operating point at ss_cold, with a
       mismatch sigma of 8 mV, about 3.5 sigma of margin that no CI run looked at.
     - degrades noise and offset if it conducts at rest
     - Its detector was moved to J_n / 2, and the boosters of DR25 replaced it. Each
       detector's margin to its trip at rest is now a row at every corner and over 20 mismatch
       samples (DR29).
     - ``window`` (rows ``booster_window``, ``booster_window_mismatch``, ``booster_rest``)
   * - DR24
     - A -20 dBm tone during calibration moves the mean of rfout - rep by about 44 mV, beyond the
       trim range of +/-29 to +/-37 mV.
     - application limit
     - The datasheet must state that calibration needs a quiet input. With a tone present the
       boosters carry current (3 mA more supply at -20 dBm) and reduce compression.
     - not run through the chain; listed under ``datasheet``
   * - DR25
     - As rfin neared its operating point, the 2.4 mA source booster switched at about 400 MHz
       for 60 ns (tt) to 180 ns (ff_hot), then the 0.36 mA one. y swung 0.5 to 1.1 V, rfout about
       0.5 V peak to peak, the supply current peaked at 22 mA, and the burst left through the
       input port. At tt the relays made 44 and 12 transitions from zero nodes and 52 and 18 from
       the bias's zero-current state. The startup bench stepped at 2 ns and could not show it.
     - limit cycle at every enable, emission at the antenna
     - The relays of DR18 and DR20 are replaced by current-comparator boosters whose drive falls
       smoothly to zero at the trip (``doc/failures/booster-limit-cycle.rst``). The main source
       and the sink sense rfin, so their loop gain above 20 MHz is under one, and a small source
       on the 10 ns copy of y finishes the last mV. Every booster now turns on once and
       off once in every case, at every corner. Start-up settles in 522, 887 and 357 ns at tt,
       ss_cold and ff_hot (476, 763 and 342 ns before).
     - project rows ``booster_switches`` and ``booster_switches_dip`` (at most 2 transitions of
       any booster in any case, 50 ps step, every corner); ``startup``, ``settle_stuck``,
       ``settle_dip``; sources of 25 and 100 Ohm and 1 nF couplings in
       ``doc/startup_sources.md``
   * - DR26
     - Over the 20 mismatch samples at tt the offset at rfout falls only from 5.3 to 3.9 mV RMS
       with calibration, and 9 samples end worse than they began, because the comparator's own
       offset (3.7 mV of sigma) is as large as the offset that it trims.
     - degrades offset
     - A static resistor-loaded preamplifier ahead of the StrongARM, with an lvt pair of 200/2.5
       and a gain of 17 to 18, drawing 42 uA at tt. The comparator's sigma is 0.53 mV, and the
       offset after calibration is 0.77 mV RMS. The 3 samples that end worse than they began all
       began within one trim step (1.15 mV). The input filters are 2.2 kOhm, because the pair's
       gate capacitance is now most of the filter.
     - ``cmp_offset`` (project row, 20 samples at tt); ``cmp_trip``; ``chain`` over 20 samples
   * - DR27
     - ff with res and cap high, 85 C, 1.62 V: S11 -7.92 dB at 1 GHz, NF 4.73 dB, edge 1.61 GHz.
       The input resistance follows the resistor corner, and the slow core leaves the input
       capacitive at 1 GHz.
     - blocks s11 at a crossing that the ranges allow
     - INV3's PMOS coupled through 75 fF with Rf at 390 Ohm (DR28), and 1.5 pF in place of 1.8 pF
       on rfin. S11 there is -8.9 dB and NF 4.62 dB. Every crossing of sp, noise, stab, startup
       and chain is recorded before and after in ``doc/crossings.md``.
     - ``signoff/crossings.toml``, row ``s11_crossed`` at ss and ff with crossed passives, -40
       and 85 C, 1.62 and 1.98 V
   * - DR28
     - S21 is 21.4 dB at tt against 14, and the two-tone sweep gives an IIP3 of -24.5 dBm against
       the stretch row's -12. IM3 holds its 3:1 slope only up to -45 dBm. INV3, driven from y,
       puts its second-order current straight on the input.
     - stretch row missed; surplus gain unused
     - INV3's PMOS coupled through 75 fF, so its square-law terms largely cancel, and Rf lowered
       to hold the match. IIP3 is now -22.3 dBm at 20.0 dB of gain, and INV5 sets IM3. Widening
       INV5 or shrinking INV4 was tried and dropped (little IIP3, or NF at the crossing). The
       stretch row stays unmet.
     - ``make iip3``, recorded in ``doc/iip3_sweep.md``
   * - DR29
     - The booster detectors' margins to their trips at rest were never run, over corners or
       mismatch (DR23). A booster that conducts at rest adds noise and offset.
     - degrades noise and offset
     - The window bench forces rfin through its range, finds the rest point where the forcing
       current is zero, and prints each detector's margin to the point where its booster reaches
       10 uA, in mV at its gate, and each booster's current at rest.
     - project rows ``booster_window`` (every corner), ``booster_window_mismatch`` (20 samples at
       tt), both at least 30 mV, and ``booster_rest`` (at most 3 uA, the output's off-state
       leakage)
   * - DR30
     - On a fresh machine ``make results`` and ``make check`` relied on the package step of
       ``.ci/run``.
     - a first run fails
     - ``requirements.txt`` and one Makefile prerequisite that installs it, on which every
       target that runs the project's Python depends. ``.ci/run`` calls ``make check`` alone.
     - ``.ci/run`` in a fresh clone with an empty HOME
   * - DR31
     - Moving the boosters out of the drawn core, as first planned with ``y`` as a port, puts
       the y wire beside the input. y is non-inverting to in (about 15), so y-to-in coupling is
       positive feedback: 10 fF took the active-loop margin at ss_cold, 85 C, 1.98 V from 49.1 to
       43.9 degrees (schematic, stab with a capacitor added), and neither wire was extracted.
     - blocks loop_pm
     - The detector filters (20 kOhm with 0.1 and 0.5 pF) stay in the drawn core, whose ports are
       the filtered yf and yg. y never leaves the core.
     - ``stab`` on the extracted core
   * - DR32
     - ``benches/stab.sp`` builds its own top level, so it would have lost the input network and
       the top-level wire loads when they left the core (loop margin -4.5 degrees with the
       network removed).
     - blocks loop_pm, silently for the wire loads
     - The stab bench places ``input_start`` on the INV1 side of its probe, and the wire loads
       between blocks are one subcircuit, ``sloop_nets``, that both top levels place.
     - ``stab``
   * - DR33
     - The drawn core first loaded x and y with about 180 fF each (finger metal of the wide
       inverters), and the loop margin at tt fell by 6.6 degrees.
     - blocks loop_pm and f3db after extraction
     - Local-interconnect stripes with metal only under narrow bars, capacitor groups over
       their own columns. See ``doc/failures/finger-wiring-capacitance.rst``.
     - ``signoff/sloop_core.toml`` (extraction); every row of ``signoff/sloop_front.toml``
   * - DR34
     - With the core extracted and the input network of DR27, the active-loop margin was 44.9
       degrees at ss_cold, 85 C, 1.98 V and 43.0 at ss with low passives, and S11 -7.7 dB at ff
       with high passives, 85 C, 1.62 V.
     - blocks loop_pm after extraction
     - The snubber is the loop's lead network. Input capacitance moved into it (1.5 pF on the
       input and 0.3 pF in the snubber became 1.0 and 0.76 pF), which restores the margin and
       lowers the shunt susceptance at 1 GHz. Its cost is NF at the ff crossing, kept under 5 dB.
       The variants are in ``doc/extracted_margins.md``.
     - ``stab``, ``sp``, ``noise`` at every point; ``signoff/crossings.toml``
   * - DR35
     - With a power-down pin, pd high at tt: the comparator's preamplifier is biased from vdd
       through its own 230 kOhm, so its 42 uA stay; a stopped bias generator raises wake and its
       start-up device restarts it, clamping ng fights that device (about 0.5 mA), and pulling
       wake low draws 1.4 uA through the always-on pull-up.
     - the 1 uA power-down budget fails by 40 times
     - pd reaches sloop_front through a kit buffer. A series PMOS opens the supply of the start-up
       pull-up and NMOS pull-downs hold wake and ng, so the generator stays in its zero-current
       state and wakes as from it. vbp, vpg and ibias are pulled to vdd, the input start-up's
       limiter bias to vss, and the preamplifier's bias resistor has its own series switch with
       pbias pulled down. The pull-ups on vpg and ibias and the pull-down on nb came after a first
       cut left diodes charging their own gates (``doc/failures/power-down-diode-tails.rst``).
       A 1 um NMOS holds rfin at vss, since left floating it drifted to 1.07 V on its coupling
       and woke in 1075 ns at ss_cold (``doc/failures/wake-long-power-down.rst``). 0.058 uA at tt,
       25.4 uA at ff_hot (core PMOS leakage); wake 607, 883 and 502 ns at tt, ss_cold and ff_hot
       (``doc/power_down.md``).
     - rows ``idd_pd``, ``idd_pd_corners`` (``pd``) and ``wake`` (``wake``); the planted fault
       ``cmp_preamp_unswitched``, which leaves the preamplifier's bias path unswitched (7.9 uA at
       tt)
   * - DR36
     - pd high through power-up with en rising, or during a search: rfout and rep decay, the
       comparator's pair is off, every strobe gives the same answer, and the code ends at 000000
       or 111111 with done high, which pd then holds.
     - a wrong code held as calibrated
     - Built in the SAR. pd enters through its own synchroniser and parks the search with
       cmp_clk low and the code held. An unfinished search restarts from 100000 after pd falls
       and the settling wait, and a finished code keeps done. A search whose done had not risen
       when pd rose is unfinished; pd sets the synchroniser at once (DR50). In the
       whole circuit a pd during the search restarts it and ends with the uninterrupted code, and
       a pd after done keeps the code and done.
     - ``sar_tb`` (row ``sar_bench``) raising pd in each cycle of a search, ``sar_reset`` with
       pd held high and low, the planted fault ``sar_pd_resume``; rows ``pd_during_cal``,
       ``pd_during_cal_done`` and ``pd_during_cal_rail`` (``pd_cal``, pd during the search at
       every corner), ``pd_during_enable``, ``pd_during_enable_done``, ``pd_during_enable_rail`` and
       ``pd_during_enable_parked`` (``pd_en``, pd high from power-up while en rises, at every
       corner) and ``offset_held`` (``chain``, pd after done, 20 mismatch samples).
   * - DR37
     - A low-gain mode made by switching Rf and INV3 at DC: Rf near 100 Ohm puts I(INV2) Rf at
       0.25 to 0.30 V, below Vgs_n, and the stuck state of DR13 returns; a second INV3 carrying DC
       at y moves rfout by about 2.7 mV sigma.
     - start-up can stick; offset moves at the switch
     - Not built yet. The low-gain branches carry no DC: the feedback resistor in series with a
       MIM between switches, a second feedback inverter self-biased and MIM-coupled at both ends.
       Two attempts on a development copy of the core found that x and y sit at 0.78 to 0.82 V, so
       the series switches have too little gate drive at 1.62 V (step 4.2 dB at ss_cold with
       100 um bulk switches), and switches in deep n-well that meet the step load x and y enough
       to take the extracted active loop to 42.9 degrees at ss_cold and 41.4 at the ss crossing
       (``doc/failures/lg-switch-headroom.rst``). The pin ``lg`` reaches only its kit buffer.
     - not built yet: ``startup`` and ``settle_stuck`` with lg high, row ``lg_move``, a planted
       fault that DC-couples the low-gain resistor
   * - DR38
     - At -45 dBm a tone the recorded sweep gives IM3 of -51.5 dBc at z and -45.5 dBc at rfout for
       -25.1 dBm out, so INV5 alone has an OIP3 of at most about +0.7 dBm, and the IIP3 cannot pass
       OIP3 - S21 (-19 dBm at 20 dB).
     - the stretch IIP3 row out of reach with this buffer
     - The buffer alone, measured with its 50 Ohm load and DC block, has an OIP3 of +3.9 dBm at
       1 MHz spacing and +9.3 dBm at 10 MHz, so it is not what caps the IP (-3.2 and +1.0 dBm):
       most of the IM3 at rfout arises ahead of it. The model traces the intercept to INV3's
       second-order current into rfin at the tones' difference, carried through the core's NMOS
       halves and mixed back in INV3 and INV4 (``doc/model.md``). Two attempts on INV3's gate
       coupling gained at most 0.6 dB and were not adopted. A third, INV5 with its NMOS near twice
       J_n, raised the buffer's OIP3 to 8.9 dBm and the IIP3 to -22.1 dBm, but its CI run missed
       the fine source's sigma row and the model bench at ss_cold, so it is not in the design
       (``doc/iip3_sweep.md``). The stretch row stays missed at -22.9 dBm (extracted core, tt).
     - ``make buffer-iip3`` and ``make iip3`` on the extracted core (``doc/iip3_sweep.md``); rows
       ``iip3_transistor`` and ``model_iip3_err`` of the model bench at tt
   * - DR39
     - Lowering the core gain by k multiplies INV4's noise share by k^2: with k = 3 NF at the ff
       crossing goes from 4.92 to about 5.4 dB, and holding it needs gm4 times k^2, which also
       scales the trim range and the current.
     - NF, trim range and the 11 mA row fail together
     - Not built. The core gain was not lowered: NF is 4.95 dB at the ff crossing and 4.66 dB at
       ss_cold against 5 dB, so no share of the noise is free, and the model shows the
       intercept set by the product at the tones' difference rather than by the buffer's swing.
     - ``nf`` at every point, ``nf_crossed``, ``idd``, unchanged
   * - DR40
     - A 100 us supply ramp at tt drew 29.8 mA at vdd 1.29 V, and over 11 mA from 1.01 to
       1.36 V (20 mA at ss_cold, 40 mA at ff_hot). The bias's L = 1 PMOS (xm4, xla) had no
       headroom, the slew boost pulled vbp to about 0.1 V and every core inverter conducted
       straight through. The state held on the way down too.
     - a supply that stalls there behind a current-limited regulator keeps drawing 20 to 40 mA
     - A headroom detector in the bias holds vbp at vdd and the slew boost off until a denser
       copy of the L = 1 PMOS has headroom, so the core starts only once the generator can
       regulate: release at 1.48 to 1.57 V over the corners and crossings with about 50 mV of
       hysteresis (``doc/failures/bias-low-supply.rst``). The largest current over the ramp is now
       the operating current at 1.98 V. The detector took away a vbp undershoot on which the
       stuck-input start-up had leaned, and the sink booster was mended for it
       (``doc/failures/stuck-start-undershoot.rst``).
     - project rows ``idd_ramp`` (at most 11 mA at tt) and ``idd_ramp_corners`` (every corner);
       the inrush curve in ``doc/inrush.md``; ``startup``, ``settle_stuck``, ``settle_dip`` and
       ``bias_start`` at every corner
   * - DR41
     - Over the 20 samples at ss_cold, 85 C, 1.62 V the source booster's detector margin had a
       mean of 56.5 mV and a sigma of 7.8 mV, only 3.4 sigma above the 30 mV row, so some parts
       of a large population would conduct at rest.
     - noise and offset at rest in a few parts per thousand
     - The source detector, its reference and its diode are four times wider at the same
       lengths, and the diode's mirror x2 instead of x8, so the drive per mV is unchanged. The
       least mean over the corners' worst points is now 55.3 mV with a sigma of 3.96 mV
       (ss_cold, -40 C, 1.62 V), 6.4 sigma above 30 mV (``doc/booster_window.md``).
       The sink's detector, doubled for the stuck-input start-up (DR40), had come down to 3.6
       sigma (mean 47.9 mV, sigma 4.95 mV at ss_cold, 27 C, 1.98 V). Its reference is now
       degenerated and twice as wide, and its limiter's bias five times larger, which gives about 9
       sigma at its least (``doc/failures/sink-window-spread.rst``). The fine source is at 6.5
       sigma at its least and was not changed.
     - rows ``booster_window_mean_*`` and ``booster_window_sigma_*`` at each corner's worst
       point (mean at least 52.5 mV, sigma at most 5 mV), the same rows of the sink
       (``booster_window_*_sink_*``), and those of the fine source at ss_cold (mean at least
       75 mV, sigma at most 10 mV)
   * - DR42
     - The startup deck held three copies of the whole circuit and took about 935 s a corner on
       an idle machine, and CI took 1316 to 1647 s. On a host that lost 17 % of its CPU a fresh
       clone failed: the startup deck at tt passed signoff's 30-minute time-out, and the model
       bench at tt its 20 minutes.
     - CI fails with no change to the design
     - One copy of the circuit a deck: the ``startup`` bench is a command that runs the ramp,
       held and stuck decks side by side, and the supply-dip case runs on at the end of the ramp
       deck, so no case and no row was dropped (``doc/failures/startup-deck-time.rst``). The model
       bench runs one deck for each small-signal circuit and transfer level, with a 10 ns step
       limit on the settled holds (``doc/failures/model-bench-time.rst``). The configurations run
       side by side in ``make check``. No bench's minutes were raised.
       That left CI at 1041 s (6623fde) and 840 s (4aa6e47) on clean clones, the startup bench at
       478 to 606 s a corner, because Magic writes the core as 384 fingers and every bench with
       the core spent most of its time in their model equations. The benches now simulate that
       extraction with each group of parallel fingers as one instance with m and mult, which
       gives the same figures in half the time (``doc/merged_fingers.md``). The clean-clone run
       of cf664dc took 417 s, its slowest run (startup at ff_hot) 199 s against 600 s.
     - ``.ci/run`` prints its wall time and the five slowest runs with their seconds
   * - DR43
     - The datasheet had no input P1dB, S12, supply rejection, blocker recovery or inrush
       figure, from which an integrator sizes the supply filtering and the blocker budget.
     - an integration without the figures it needs
     - ``make p1db``, ``make supply-rejection`` and ``make blocker`` (``make large-signal``) write
       ``doc/large_signal.md`` on the extracted core at tt, the ``sp`` bench prints the largest
       in-band S12 at every corner, and the ``ramp`` bench records the inrush curve
       (``doc/inrush.md``). The datasheet gives each figure with its run and states the supply
       filtering an integrator must provide.
     - stretch row ``s12`` at every corner and point; the recorded runs of
       ``doc/large_signal.md`` and ``doc/inrush.md``, outside CI
   * - DR44
     - With the headroom detector, the operating point at -40 C, 1.62 V no longer converges by
       Newton in the ``core`` bench or in the front's ``sp``, ``noise`` and ``stab`` at some
       corners. ngspice's transient fallback left the core alone stuck (rfin 1.07 V, 7.3 dB of
       S21 at ss_cold).
     - a bench that measures a state the IP never runs in; an integrator's DC analysis may do
       the same
     - The ``core`` bench sets the bias's nodes near their released levels, and Newton converges
       at every corner (``doc/failures/core-bench-operating-point.rst``). The front's benches keep
       their fallback, which signoff notes, and their figures agree with the neighbouring points;
       their node voltages there were not read. An integrator's top-level DC analysis should
       set the same nodes, as the datasheet says.
     - ``core_s21`` at every corner; signoff's note on each run that used the fallback
   * - DR45
     - Third low-gain plan: a series switch in INV1's PMOS gate coupling, on in the normal mode. At
       the ff crossing (85 C, 1.62 V) an ideal noisy 30 Ohm there gives NF 5.21 dB, the plan's
       switch with xcin reduced 5.33 dB, against 4.95 dB today.
     - blocks nf
     - Not built. No series element may sit in INV1's gate paths in the normal mode, so the step
       has to be taken after the core, where the core gain divides the noise.
     - copies of the ``noise`` deck on the extracted core, outside CI
   * - DR46
     - The same switch: g1 loads it with about 1.14 pF (coupling ratio 0.856), so 30 Ohm puts a
       pole near 4.7 GHz, and its on-resistance is worst at ff, 85 C, 1.62 V (89 Ohm at 40/80 um).
       f3db at the ff crossing falls from 1.526 to 1.45 GHz.
     - blocks f3db
     - Not built, as DR45.
     - copies of the ``sp`` deck on the extracted core, outside CI
   * - DR47
     - Removing the PMOS gm of INV1 and INV4 at RF costs 3.5 to 4.2 dB a stage, not 4.6, because
       the couplings pass only 0.84 to 0.86 of the signal to the PMOS gates; the step spreads from
       8.3 dB (ss_cold, -40 C, 1.62 V) to 12.1 dB.
     - blocks s21_lg_step
     - Not built. A step through gm shares follows the PMOS share over corners; the remaining
       part needs a ratio of passives.
     - copies of the ``sp`` deck on the extracted core, outside CI
   * - DR48
     - A self-biased second feedback inverter sized for 1.39 times INV3 at tt carries 4.5 uA at
       ss, -40 C, 1.62 V and 385 uA at ff, 85 C, 1.98 V. Its gm ratio to INV3 runs from 0.16 to
       2.0, and at ss_cold, 85 C, 1.98 V |S11| in low gain reaches 1.06 between 3.2 and 4.2 GHz
       (k_lg -73).
     - blocks k_lg, mu_lg
     - Bias it from vbp at INV3's current density, as a switched copy of INV3.
     - copies of the ``sp`` deck on the extracted core, outside CI
   * - DR49
     - Every switch leaves a node behind it whose DC only leakage sets: the INV1 coupling plate
       sits at 1.19 to 1.73 V in low gain against g1 at 0.58 to 1.36 V, so closing the switch
       moves about 7.8 pC into g1, which turns INV1's PMOS off for tens of nanoseconds.
     - erodes lg_move and the start-up with lg high
     - A high-value resistor across each switch keeps both sides at the same DC.
     - operating points of the same copies; the transient was not run
   * - DR50
     - A pd pulse shorter than a clock period, between two edges of a search, never reached the
       SAR's synchroniser, while the front collapsed and recovered over about 250 ns. At tt a
       50 ns pulse at 3.16 us left rfout - rep 58 mV off at the next strobe, and the search ended
       with done high at code 23 and 9.87 mV; one before the bit-4 strobe gave code 15 and
       18.9 mV.
     - a wrong code held as calibrated
     - pd sets both synchroniser flops at once and is released through them, so any pulse parks
       the search at the next edge. The same 50 ns pulse now ends with code 31 and 0.54 mV.
     - ``sar_tb`` with 20 ns pulses between edges in eight cycles (2178 checks); the planted
       fault ``sar_pd_sampled``, which samples pd on the clock only; a copy of ``pd_cal`` with
       the pulse, outside CI
   * - DR51
     - The wake bench held code 100000, at which the DAC's net current into z is zero, so its
       restart never showed. Code 111111 wakes 7 ns slower at ss_cold (883 ns) and 9 ns slower at
       ff with high passives, -40 C, 1.62 V, where it takes 1006 ns.
     - erodes the wake margin; a crossed point misses 1 us by 6 ns
     - The bench holds code 111111. The crossed miss is listed in ``doc/crossings.md`` and not
       mended.
     - row ``wake`` (``wake``); the crossed runs of ``doc/crossings.md``, outside CI
   * - DR52
     - With a 1 nF input coupling the clamp discharges it during a long power-down, and wake
       takes 1330 ns at tt and 1707 ns at ss_cold, longer than the 1.6 us that a restarted
       calibration waits before its first strobe.
     - integration hazard
     - The datasheet gives the 1 nF figures and asks for ``en`` to be cycled again 2 us after pd
       falls with a coupling that large.
     - copies of the ``wake`` deck with 1 nF, outside CI
   * - DR53
     - +10 dBm at 0.9 GHz at rfin while pd is high, ss_cold: the input is about 1 kOhm instead of
       50 Ohm, rfin swings from -0.72 to +2.13 V and averages 0.65 V, so the clamp no longer holds
       it, and the boosters switch four times at wake. 0 dBm is harmless.
     - integration hazard (device rating)
     - The datasheet limits the input power with pd high to 0 dBm.
     - a copy of the ``wake`` deck with the tone, outside CI

