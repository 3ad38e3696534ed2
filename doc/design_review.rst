Design review
=============

The plan was checked against the specification by reviewers who had no part in it, working
concrete cases by hand. Each finding below was fixed in the plan before design started, and
no limit of the specification was eased. The last column names the row or run that shows
the fix, and says where that run is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With all of C1 floating, n1 has well under 1 pF of common-mode capacitance and three
       CMFB loops on it, so a loop tuned for n2 is nearly unstable on n1. The bench only
       watched the output.
     - critical
     - Part of C1 is grounded (Cg1 per side), giving n1 at least three times the
       common-mode capacitance of n2. The step bench watches n1 and the output.
     - ``stability`` and ``cm_track`` rows (``cmstep``, n1 and output at codes 0 and 15).
       Mismatch samples of the n1 step are still to be run.
   * - 2
     - Diode-connected NMOS in weak inversion are not saturated at ff_hot. In this kit it is
       worse than the plan assumed: an NMOS diode at 4 nA sits at 45 mV there, against
       4VT = 124 mV, so every mirror it feeds is off by up to 1.3 times.
     - critical
     - NMOS diodes whose current is copied are level-shifted or sized so that their drain
       keeps 4VT at ff_hot. PMOS diodes are used where possible.
     - ``loop_headroom`` row (``gm_dc.vds_min_mv`` at least 124 mV at every corner);
       ``vds_min_mv`` of ``bias_op``; ``reach_low`` and ``drift``.
   * - 3
     - I1 passed through a turnaround mirror that I2 did not, so K at code 8 was not 1.
     - major
     - I1 and I2 come from identical chains in the DAC: NMOS units on ``vbn`` into
       identical PMOS diodes driving ``vb1`` and ``vb2``.
     - ``dac_codes`` (``ratio8``), ``drift`` and the ``fc8`` goals.
   * - 4
     - A DAC unit switched off at its gate still leaks at ff_hot, which adds about a third
       to I1 at code 0.
     - major
     - Units are always on and steered into the ``vb1`` diode or to the supply by series
       switches driven rail to rail, so the off switch has a negative gate-source voltage.
     - ``dac_codes`` at ff_hot (``c0_units``, the code-0 current in units, which any leak
       of the off units would raise); ``reach_low`` at ff_hot.
   * - 5
     - A CMFB tail scaled with the code leaves its devices far below 2 nA at code 0, and
       scaling it up breaks the power budget.
     - major
     - The differential-difference pair has a fixed tail from the reference and drives the
       load gates directly.
     - ``power`` and ``stability`` rows.
   * - 6
     - The 2 nA branch floor held only at 27 °C, because the bias current is PTAT over R.
     - major
     - Iu = 4 nA, so the smallest branch keeps 2.1 nA at ss_cold. Capacitors grow to suit.
     - ``branch_floor`` row (``gm_dc.iout0_na`` at least 2 nA). It is still missed at ss_cold
       and ff_cold, because the loop's DC ratio at code 0 is lower than planned.
   * - 7
     - The room left for transistor terms at ff_cold was overstated (4.3%, not 5%).
     - major
     - The transistor allowance is +3% at ff_cold, and output conductance stays under 0.5%
       of Gm.
     - ``fc8_spread_up`` goal; ``output_conductance`` row (``gm_dc.go_pct`` at most 0.5%).
   * - 8
     - The tuning span had little margin at either end, and raising c0 makes both ends
       worse.
     - major
     - Allowances of -5% and +3% leave about 12% at both ends with mp/mn = 1. K at codes 0
       and 15 is measured at ff_cold and ss_hot before the capacitors are fixed.
     - ``reach_low``, ``reach_high``; the note on the translinear gain.
   * - 9
     - A DC gain sigma of 0.3 dB fails mean plus three sigma within 1 dB about half the time.
     - major
     - Target sigma 0.2 dB, with Gm-setting devices of at least 100 µm² and NMOS loop
       devices of at least 200 µm².
     - ``gain_mismatch`` row (20 samples). Still missed, see the note on DC gain over
       mismatch.
   * - 10
     - Long transients at every corner plus the mismatch samples approach the CI budget.
     - minor
     - Sampled rows run at typical only. The THD bench starts from ``.op`` and records one
       10 ms period after 2 ms.
     - Bench times in the note on bench run times; CI time in the README.
   * - 11
     - An offset target of 3 mV needs about 28,000 µm² of gate.
     - minor
     - The target is the stretch limit of 5 mV, with its gate area counted.
     - ``offset_sigma`` (stretch, 20 samples).
   * - 12
     - An NMOS start-up injector at zero gate-source voltage leaks far more than 1% of
       Iref at ff_hot.
     - minor
     - The injector is long and narrow, or its gate is pulled below its source once the
       reference runs.
     - ``startup`` row; ``startup_residual`` row (``bias_op.startup_residual_na``).
   * - 13
     - The plan referred to a stability section that did not exist.
     - minor
     - The section was written.
     - The architecture document.

Second review
-------------

A second reading of the plan found cases that the locked rows cannot see.

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Two code pins swapped inside the DAC leave codes 0, 8 and 15 and the set of 16
       cutoffs unchanged, so every locked row passes while code 4 gives the cutoff of
       code 2. Crossing the outputs of gm3 instead of gm4 keeps the loop negative and every
       figure in dB, Hz and % unchanged, but the DC gain becomes -1.
     - Two rows of our own on the existing benches: the smallest cutoff ratio between
       successive codes must exceed 1, and the signed DC gain must be positive.
     - ``code_order`` (``codes.fc_step_min`` at least 1.01) and ``gain_sign``
       (``ac.gain_signed`` at least 0.5), at every corner. The planted faults
       ``dac_code_pins_swapped`` and ``gm3_outputs_crossed`` are these two slips, and each
       fails its own row while every locked row still passes.

Review of the first whole filter
--------------------------------

The landed filter was read as a designer would read it, with runs of its own benches at
crossings of the specification's ranges. Each case below was seen in a simulation of that
design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No figure showed that the translinear diode loops are stable. They rang at 80 kHz
       with 13 dB of Gm peaking during design, where the filter output is some 80 dB down,
       so no filter row could see a relapse.
     - major
     - The block bench ``gm_step`` runs the cell alone from the real ``bias`` and ``dac``
       with the loads of the gm3 position. It prints the overshoot of the output current
       into outputs held at ``vcm`` for a 10 mV differential step, and of the output
       common mode for a 10 mV step on ``vcm``, at codes 0 and 15.
     - ``gm_stability`` in the analog configuration, on the extracted cell at five corners.
   * - R2
     - A failed ``.op`` passed silently. At ss, 1.32 V, -40 °C the filter's ``.op`` failed
       gmin and source stepping, and ngspice's 10 µs transient fallback left the reference
       at 616 nA and 71 nA in its two branches while ``ac`` still printed 676 Hz. At fs,
       1.08 V, -40 °C the same gave 81 Hz and -9.3 dB, and the 1 ms supply ramp of
       ``startup`` stopped with "Timestep too small" near 0.5 V of supply.
     - critical
     - The rppd string sits over an n-well on ``vdd``, because over the substrate its
       body voltage left the model's range. The ``.op`` at ss, 1.32 V, -40 °C then
       converges and the 1 ms ramp at fs, 1.08 V, -40 °C runs through. Where gmin and
       source stepping still fail (fs, 1.08 V, -40 °C), the operating point is taken 8 ms
       after a supply step (``optran`` in the configuration) instead of ngspice's 10 µs.
       Every ``.op``-based bench prints the ratio of the two branch currents.
     - Rows ``reference_ac``, ``reference_codes``, ``reference_drift``, ``reference_thd``,
       ``reference_noise``, ``reference_cmstep`` and ``reference_offset`` (0.8 to 1.25,
       every corner); the crossing runs; ``codestep``. A code change with 10 µs pin edges
       still stops at tt, see the note on the crossings.
   * - R3
     - ``gm_dc`` took 1.08 V to mean the slow resistor. At ff, 1.08 V, 85 °C it ran with
       the wrong unit current and printed a loop headroom of 117 mV and an output
       conductance of 0.56%.
     - major
     - The block benches take their bias from the real ``bias`` and ``dac``.
     - ``loop_headroom`` and ``output_conductance`` at every corner and at the crossings.
   * - R4
     - At fs, 1.08 V, 85 °C with low passives the code-8 cutoff is 1.271 times typical,
       2.3% inside the +30% bound.
     - minor
     - The note on the crossings says what sets it and gives the figure after the
       changes for the branch floor and matching.
     - The note on the crossings.
   * - R5
     - ``make sim`` ran ``ac`` with its mismatch samples, stopped on the missed
       ``gain_mismatch`` and never ran ``thd`` or ``function``.
     - major
     - ``make sim`` runs its three benches in one call without the samples.
     - The README's commands on a clean clone.

Review of the plan for the drawn cell
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The fault that must move a figure of the model had no row to fail. ``model`` compares
       the model with the transistors, so a slip that both see (a DAC base device of 0.75 µm
       typed as 0.5 µm) moves both and cancels. Once ``gm`` is drawn, a patch to its
       schematic changes nothing that is simulated.
     - critical
     - A row of our own on a figure that only the model makes, the smallest dynamic range
       over the 16 codes, and a slip in ``biquad``, which is still a schematic. The planted
       fault ties both halves of C2 from the outputs to ``vss``.
     - ``dynamic_range`` (``model.dr_min_db`` at least 48 dB, every corner) and the fault
       ``c2_halves_grounded``, which takes it under 48 dB at four of the five corners
       (45.1 dB at ff_cold in the fault run of ``signoff run`` of commit c051225).
   * - P2
     - ``gm_stability`` read on voltage would pass a ringing loop. In the gm2 position an
       80 kHz ring with 70% overshoot in current shows as about 1% on the output voltage.
     - major
     - The differential step is read as output current into outputs held at ``vcm``. The
       ``vcm`` step keeps the position's loads.
     - ``gm_stability``.
   * - P3
     - Scaling the followers' current alone shrinks the tuning span, from a K15/K0 of 18.9
       to 12.0, below the span the reach rows need.
     - major
     - Scaled copies of I1 and I2 keep the followers' W/L scaled with their current, and
       the budget of each lever is worked in the note on the translinear gain.
     - ``reach_low``, ``reach_high``, ``power``, ``branch_floor``, ``gm_stability``.
   * - P4
     - The model would take the typical MIM density at every corner. At ss_hot (wcs, +10%
       capacitance) its cutoff would come out about 10% high, against the 3% of ``model``.
     - major
     - The model measures every capacitor of ``biquad`` and its wire loads in a small
       ``.ac`` run through the corner's models, in the same bench.
     - ``model`` at the five corners.
   * - P5
     - A patch to the layout script leaves the built GDS unchanged unless the fault
       rebuilds it, and a swapped pair of fingers keeps every net, so nothing catches it.
     - minor
     - The layout fault leaves out the Via4 cut of the capacitor via stacks, and its
       entry rebuilds the GDS with ``make gds``.
     - ``faults`` check of the analog configuration (``gm_cap_via4_missing`` fails ``lvs``).

Review of the closing changes
-----------------------------

The last misses of the specification were worked back to their causes, each with runs of the
design that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The DC gain is G1/G4, and each cell's Gm runs through two chains of its own, the
       degeneration set by the replica and its sink, and K set by the I1 copies, M6/M7 and
       the M7 sink line. Nothing below the bias lines is shared between gm1 and gm4, so
       every error in either chain lands in the ratio. At 81388c5 the sigma was 0.35 dB and
       mean - 3 sigma -1.23 dB.
     - critical
     - The replica and its sink at four times the area, the sink built from unit devices
       so that the replica still carries one unit at every corner; the I1 copies and the
       DAC's I1 diode at w=8u l=20u. The capacitors were recentred.
     - ``gain_mismatch`` (20 samples at tt). The note on DC gain over mismatch gives three
       draws each of the extracted cell and the schematic.
   * - C2
     - The worst of 10 THD samples followed its output offset (-39.77 dB at -11.5 mV). An
       output current offset moves gm4 along its cubic, so gm1 and gm4 no longer cancel and
       a second harmonic appears in proportion to the offset. More degeneration did not
       make the cell more linear, because the input device and its degeneration are both
       exponential in weak inversion.
     - major
     - The K chain of C1. Larger output loads also cut the offset, but their long devices
       moved the CMFB's common mode by up to 70 mV at code 15, so they kept their size.
     - ``thd_mismatch`` and the stretch row ``offset_sigma`` (samples at tt).
   * - C4
     - At ff, 1.08 V, 85 °C with the wcs resistor, the M5 follower's unit sink sits at the
       gate of M3, 25 mV, out of saturation. The branch fell to 1.63 nA and ``d7p`` to
       109 mV.
     - major
     - M5 sinks of two units with M5 twice as wide. Doubling the sink alone squeezed the M7
       stack at ss_hot (K at code 8 of 0.76). The M5 bypass capacitors went from 20 to
       28 µm for the moved loop poles, and the tails from 10.25 to 10.75 units for the
       code-0 output branch at sf, 1.08 V, -40 °C.
     - ``make crossings`` (outside CI), and ``loop_headroom``, ``branch_floor`` and
       ``gm_stability`` at the sign-off corners.
   * - C3
     - A code pin with a 10 µs edge drove a minimum inverter pair directly. The second
       inverter switched faster than the first, so the steering switch let go before the
       dump switch was on and the tail of bit 3 fell from 0.82 to 0.47 V at tt, with 8.3 µA
       of shoot-through while the pin sat near its threshold. The transient stopped with
       "Timestep too small" at every sign-off corner.
     - major
     - A Schmitt trigger on each pin with long input stacks, and gate stages that raise a
       switch gate in tens of nanoseconds and lower it through one unit in microseconds, so
       the two switches overlap. The bench puts time points on the pin edge and prints the
       crowbar current.
     - ``code_change`` and ``code_change_slow_edge``; ``crowbar_ua`` of ``codestep``.
   * - C5
     - A slow common-mode mode of about 5 ms at ss_hot, seen with longer M7 sinks, grows
       unseen because ``cmstep`` stops at 4 ms. Three CMFB loops (gm1, gm2, gm4) act on n1
       in parallel, and the loop behind the mode is not isolated.
     - major
     - Closed as S1. The mode was the I2 sink line's own ring at 55 to 70 kHz, which gear
       integration at 2 µs steps turned into a slow swing. It is not a loop of the filter.
     - See S1.
   * - S1
     - The I2 sink line of every cell kept about one degree of phase margin. After a 10 mV
       supply kick ``vn2`` rang at 55 to 70 kHz at every corner, with a decay time of 0.25
       to 0.45 ms, and with the lower sinks at w=4u l=80u it oscillated on the schematic.
       The line is common to both sides, so the differential and ``vcm`` steps of
       ``gm_step`` never excited it.
     - critical
     - A bypass capacitor from ``dr`` to ``vn2`` (``xcrp``, 40 µm), as the other level-shift
       followers have, for 76° or more at every corner. The M7 diode loop's bypass went from
       28 to 40 µm for 59° or more. ``gm_step`` steps ``vb2`` and reads the ring of the
       common-mode output current, and a loop table gives every loop's margin.
     - ``gm_stability`` with the planted fault ``gm_sink_bypass_missing``;
       ``ring_after_kick`` (``supplykick``) with ``gm_cmfb_caps_missing``; the loop table
       in the note on loop stability.
   * - S2
     - A plain deck with the code sequence 8, 0, 15 and 1 µs pin edges stopped with
       "Timestep too small" at ss_cold on the MSB change and at ff_hot on the all-pin
       change, and ``codestep`` only got through with 25 ns time points on its edge. The
       code-change rows ran at tt only.
     - major
     - The Schmitt stack middles and the switch gates of each DAC driver were fed by one
       device in saturation and one in weak inversion, with almost no capacitance of their
       own, and ngspice's Newton steps threw them to tens of volts at the switching
       instant. Each such node now has 37 fF of MIM to ``vss``, and each gate rises through
       a single PMOS. ``dac_codes`` steps the codes in one transient.
     - ``code_change`` and ``code_change_slow_edge`` at the five corners, with ``codestep``
       running 8 to 0, 0 to 15 and 15 to 0 without added time points; ``make crossings``
       includes ``codestep``.
   * - B1
     - Power-down would pull ``vbp`` to ``vdd``, so ``xsense`` stops holding ``start`` high,
       but ``start`` falls only through the leakage of ``xclear`` against ``xhold``. After a
       short pulse, or any pulse when cold, the injector stays off and the reference regrows
       from leakage (about 1 ms at tt, about 0.3 s at ss_cold).
     - critical
     - ``pd`` also holds ``start`` low and opens the injector's source, so that its release
       fires the injector as at power-up. Every ``pd`` switch leaks under 1% of the smallest
       branch at ff_hot.
     - Not built yet (``power_down`` on the pending list). The bench is to print the supply
       current while down and the time back for 20 µs and 50 ms pulses.
   * - B2
     - A flip-flop of the kit's library costs about 36 nW at 1.024 MHz, so some 25 running
       freely would take about 0.9 µW against 90 nW of margin at code 15, and the logic in
       ``d_cosim`` draws no supply current, so the power row would pass.
     - critical
     - No flip-flop is clocked outside a search: a rising edge of ``tune`` sets the request
       asynchronously, and the kit's latch-based clock gate stops the clock at its pin.
     - ``tune_idle_power`` from the flow's power report: 58 nW against the row's 20 nW, of
       which 17 nW is the clock gate's own clock pin (pending). The row on the sum with the
       transistor power at code 15 comes with the whole loop (``tune_power``, pending).
   * - B3
     - A count set at the target's cutoff returns the code below it, the half step is 6.9%
       at code 6, and the replica against the filter spreads with two cells, not one.
     - major
     - The count sits at the geometric midpoint to the next code's cutoff, the budget is
       written for targets 6 to 10, and the tuned error is a row of the project's own at the
       five corners, with the mismatch spread printed.
     - ``tune_nearest`` in the logic's testbench (stretch: the codes are evenly spaced in
       hertz, so the midpoint count misses the nearest code by one at a spread of 0.82 for
       target 6). The tuned-error row and the model's search are not built yet
       (``tune_loop``, ``tune_model_search``).
   * - B4
     - After a ``tune`` pulse ``done`` read high while the pins drove the DAC, a stopped
       clock froze a trial code, and ``pd`` or ``rst_n`` mid-search let the search decide on
       zero signals and raise ``done``.
     - major
     - The logic's state alone selects the pins, a trial code or the held result. ``tune``
       falling, ``rst_n`` low or ``pd`` high abort at once without the clock, return the DAC
       to the pins, switch the replica off and clear ``done``.
     - ``tune_logic`` (Icarus testbench, every case of the finding). The ``d_cosim`` run of
       ``pd`` mid-search comes with the whole loop.
