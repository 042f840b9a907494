Design review
=============

The plan was reviewed before any circuit was designed, and again by reading it against the
specification. Each finding below gives the failing case, its severity, what was done and the
run that covers it. Figures named here come from the schematic, as run by the benches in
``signoff/sloop_front.toml``. DR1 to DR12 are the findings of the first review, DR13 to DR16
those of the second, DR17 to DR20 are faults that the first transistor runs exposed in the plan
itself, and DR21 to DR24 come from a review of the design as built, which added parasitic
capacitors, blockers and detector mismatch to copies of the benches. DR25 and DR29 come from a
second review of the design as built, which ran the start-up at a 20 ps step.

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
     - ``startup``; fault ``bias_no_startup``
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
     - Not built yet: the core is not drawn. Once it is, every transistor bench includes the
       extracted ``sloop_core`` and the wire-load estimates go with that change.
     - listed in ``signoff/pending``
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
     - A 2.4 mA source and a 1.2 mA sink run while y is outside a window set by NMOS
       detectors at one third and three times J_n, and a 0.36 mA source finishes the last tens
       of mV (detector at J_n / 2, 10 ns filter). They carry no current in operation.
     - ``startup``
   * - DR19
     - Channel-length modulation at L = 0.15 makes the core PMOS currents spread 4x over the
       corners while the vbp diode sits at its own Vsg.
     - blocks idd margin, DR13 at ss_cold
     - vbp is set by a replica inverter held at the core's drain voltage.
     - ``bias`` bench, ``pmos_density_ua_um`` at each corner
   * - DR20
     - A booster that keeps running past its window overshoots rfin and starts the other.
     - limit cycle
     - The detectors' filter is 2 ns, and the window sits in y, where the DC loop gain makes it
       wide in current terms.
     - ``startup``
   * - DR21
     - The active-loop margin is 49.1 degrees at ss, 85 C, 1.98 V, and extra wiring capacitance
       at x and y costs about 1 degree for every 20 fF on both; 80 fF leaves 45.05 degrees.
     - can block loop_pm after extraction
     - Not fixed yet. The layout gets a budget for x and y, with INV1 and INV2 abutted, and the
       stab bench then runs on the extracted core.
     - ``stab`` on the extracted core; listed under ``extracted_core`` in ``signoff/pending``
   * - DR22
     - INV3's 15 fF PMOS coupling is a divider that parasitics on g3 move: 10 fF more takes S11
       at ff, 85 C, 1.62 V from -10.8 to -9.9 dB.
     - degrades the s11 margin
     - Not fixed yet. g3 is drawn short, and the split is made deliberate (a larger coupling with
       a MIM shunt) if extraction shows a shift.
     - ``sp`` on the extracted core; listed under ``extracted_core``
   * - DR23
     - The small source booster tripped 30 mV below y's operating point at ss_cold, with a
       mismatch sigma of 8 mV, about 3.5 sigma of margin that no CI run looked at.
     - degrades noise and offset if it conducts at rest
     - Its detector now trips at J_n / 2. Start-up is unchanged at 763 ns at ss_cold.
     - ``startup``; a mismatch run of the window margins is not built yet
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
