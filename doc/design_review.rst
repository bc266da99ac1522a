Design review of azcomp
=======================

Before any cell was drawn, three reviewers read the plan against the
specification and worked its cases by hand. Their findings stand as R1 to R8 in
"Design review of the azcomp plan". We keep our own record of them here, with
the fix the plan now carries and the test or run that covers each one. Where
that test does not exist yet, the row names the step of the work order in
"azcomp and cavaz: architecture" (section "Work order") that brings it.

Step 1 has given us the following parts, and nothing else is built yet:

- the stage 1 cell ``azcomp_stage1``, its netlist written from a jinja2
  template and its layout from a Magic Tcl generator, with DRC, LVS and
  extraction run by ``signoff``
- the gain bench ``stage1_ac`` and its row ``stage1_gain``, run on the extracted
  cell at all 45 points of the lock (five process corners, three temperatures,
  three supplies)
- the gate check ``gatecheck.py``, run after every ``stage1_ac`` run, with its
  row ``stage1_gate_dc`` (at most 10 mV) and its pytest
- auto-zero switches of stage 1, each in its own n-well tied to the stage output
  it closes onto
- the guard-ring check ``cavaz ringcheck`` with its planted fault
  ``guard_ring_deleted``
- the overload bench ``stage1_overload`` and its row, for case 2 of the
  second review below
- the CI time budget table in the README

The later steps are device tables and mismatch (2), design equations and
optimiser (3), the whole ``azcomp`` schematic and its benches (4), the whole
layout (5), stimulus and system bench (6), and views and prediction (7).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 18 25

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
     - status
   * - R1
     - Stage 2's switches open 2 ns after stage 1's, but stage 2 would need
       15 to 35 ns to store stage 1's release. It stores about 11%, so stage 1's sampled noise and
       injection reach the input at full weight. A noise bench that samples C2
       after ``az1`` never sees them.
     - serious
     - We take no credit for a later stage storing an earlier one's error. C1
       is 2 pF per side and stage 1's sample is budgeted at full weight
       (81 uVrms). cavaz carries the capture fraction of every release gap,
       and the sampled noise is measured across C1 in the auto-zero state.
     - ``ac.vn_uvrms`` at every corner. One ``.tran`` at ``tt`` with trrandom
       sources at the real release edges, compared with the ``.noise``
       figure.
     - Partly built. C1 is drawn in ``azcomp_stage1`` as four MIM units of
       15.6 um by 15.6 um per side, about 2 pF. The capture fraction comes
       with the design equations in step 3. The ``ac`` bench and the trrandom
       run come with step 4.
   * - R2
     - The compare-state ``.op`` left each coupled gate with no DC path but
       the switch junction's gmin to a well on ``vdd``. The gates sat within
       0.2 V of ``vdd`` and the input pair near triode, so every small-signal
       figure judged a bias the circuit never has. A ``.tran`` started in
       compare needed about 350 ns to recover.
     - serious
     - Each auto-zero switch sits in its own n-well tied to the stage output,
       so gmin ties the gate to its drain. A run fails when a gate's ``.op``
       is more than 10 mV from its drain. Every ``.tran`` starts with ``clk``
       high and prints the gate voltages after the first phase.
     - ``stage1_ac`` prints the gate and drain of both pairs, and
       ``gatecheck.py`` fails the run above 10 mV under the row
       ``stage1_gate_dc`` at all 45 points. Its pytest must fail a gate 15 mV
       off its drain, and tries 9.9 mV and 10.1 mV.
     - Built for stage 1. The same check on the whole ``ac`` bench and the
       gate print in every ``.tran`` come with the benches of step 4.
   * - R3
     - The offset bench divided a saturated output by a saturated gain.
       Stage 3's diode cuts off about 27 mV into its input, so +1 mV at the
       input overloads the chain. The gain reads 1.7 to 3 times high and a
       true 3 mV offset reads about 1 mV.
     - serious
     - ``offset`` finds the trip point of ``out`` by bisection on ``inp``, or
       by a linear method that holds below 50 uV. The sample's mismatch is
       kept across ``alterparam`` and ``reset``.
     - A bench case with a series source of +3 mV and of -3 mV at one input,
       which must read +3 mV and -3 mV within 10%.
     - Not built yet. The ``offset`` bench and its known-offset case come with
       step 4.
   * - R4
     - The gain budget left out C2 and C3 against their gates (Cgs plus Cgd
       with Miller) and took stage 1's Cgs as 20 fF where it is about 70 fF.
       With 0.25 pF capacitors the chain gives 52 to 53 dB at ``tt``, and a
       common bleed error of 4 to 5% brings it down to 50 dB.
     - serious
     - C2 and C3 are 0.5 pF. cavaz takes every coupling factor from the
       device tables and sizes for at least 55 dB at the worst crossing
       before extraction. The optimiser holds the bleed error explicitly.
     - ``ac.gain_db`` at every corner. The prediction check of gain within
       the specification's tolerance.
     - Partly built. The row ``stage1_gain`` measures stage 1's share (at
       least 19.1 dB, coupling capacitor included) on the extracted cell at
       all 45 points. The tables come with step 2, the equations and
       optimiser with step 3, ``ac.gain_db`` with step 4 and the prediction
       check with step 7.
   * - R5
     - At ``ss`` and ``sf``, -40 C and 3.0 V the stage outputs sit near 1.5 V.
       An auto-zero PMOS with its well on ``vdd`` has about -0.05 V of
       overdrive there and removes about 11% of the error a period. The input
       transmission gate has no overdrive near 1.5 V either. Mismatch runs
       only at ``tt`` and ``offset_nominal`` has none, so no row sees it.
     - serious
     - Local n-wells, the auto-zero switch's on its stage output and the
       input PMOS's on its input side. The input range is 1.2 V to 2.1 V.
       cavaz checks at least 0.3 V of overdrive and auto-zero settling within
       a fifth of the window at that crossing.
     - The crossing run outside CI with the gates started 10 mV from their
       auto-zero point (``.ic``), which must settle within one phase. A cavaz
       test on the overdrive check just past 0.3 V.
     - Partly built. The stage 1 auto-zero switches sit in their own n-wells
       on ``outp`` and ``outn``. cavaz checks 0.3 V of overdrive for the
       auto-zero switches and the input gates at all 45 crossings, with tests
       just past 0.3 V. The fifth-of-the-window rule was restated after the
       review of revision 2 (W1 to W3 below). The input switch wells come with
       issue 10 and the crossing run is listed in ``signoff/pending``.
   * - R6
     - CI time was never budgeted. The first lock's 45 points on five benches,
       the Monte Carlo, the fault runs and the system bench came to about
       83 CPU minutes, or 42 minutes on two fully loaded cores before DRC, LVS
       and extraction.
     - serious
     - ``ac`` prints gain, PSRR and noise, and ``decide`` prints the decision
       and the supply current. Transient rows run at both supply ends
       (30 points). ``decide`` runs at most 6 periods and the short system
       form at most 100. The cost of a period is measured on the first
       extracted netlist and the budget kept in the README.
     - The CI log's time on a clean clone. The README's budget table.
     - Partly built. The README holds the budget table. The merged benches
       come with step 4 and the short system form with step 6, and the whole
       block's CI time can be measured only once they exist.
   * - R7
     - With ``out`` high when ``inp > inn``, the ``ref0`` comparator is high
       in Vtr and V1. The OR of the two ``out`` pins then rises on a move from
       V0 into Vtr, and moves from Vtr into V0 or V1 give no edge.
     - moderate
     - The bit clock is the OR of ``outb`` of the ``ref0`` instance and
       ``out`` of the ``ref1`` instance, as the thesis swaps comp0's inputs.
       The Python reference uses the same mapping.
     - A bit-sense case with the state parked in Vtr, which must give no
       clock edge.
     - Not built yet. The bit references and the system bench come with
       step 6.
   * - R8
     - A 20,000-bit stimulus as a PWL source holds hundreds of thousands of
       points, and ngspice searches the table from its start at every time
       point. The run would take hours.
     - moderate
     - The long stimulus enters through an XSPICE ``filesource``. The cores
       are the Verilog-A view, and the run stops once it has its bits.
     - The system bench's measured run time in the README.
     - Not built yet. The stimulus and system bench come with step 6 and the
       Verilog-A view with step 7. The 20,000-bit run needs that view, so it
       cannot close before step 7 unless the view moves forward.

Second review of the plan
-------------------------

A second reading of the plan against the specification, again with no
simulation, gave three more cases. Each is tried with the shortest simulation
that shows it once its part exists. Two of them bear on the switch wells that R2
and R5 brought in.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 24 10 14

   * - case
     - where in the plan
     - failing case
     - suggested fix
     - bears on
     - status
   * - 1
     - "azcomp and cavaz: architecture", The block, Signal path (input switch
       pair)
     - In compare with ``inp`` at 2.1 V and ``inn`` at 1.2 V, the gate from
       ``inn`` to the plate of C1p is off. Its PMOS well sits at 1.2 V while
       its plate-side P+ follows ``inp`` near 2.1 V. That junction is forward
       biased by 0.9 V and passes about 70 uA from ``inp`` into ``inn`` and
       the substrate, more when hot. The off ``inp`` gate does the same in
       auto-zero with the inputs swapped. Ideal bench sources hide this, but a
       real oscillator and reference would be loaded and shifted.
     - Switch each input PMOS well to its input while that gate is on and to
       ``vdd`` while it is off. Check the input currents at both full-scale
       extremes.
     - R5
     - Built. ``azcomp_inputs`` switches each PMOS well as suggested, and
       ``inputs_leak`` reads at most 0.2 nA at all 45 points on the extracted
       cell. With the wells tied to their input side in both phases (a test
       patch on a copy) the cell passes 2.3 uA at tt, 27 C, 3.3 V and 11 to
       13 uA at 125 C, less than the review's estimate of about 70 uA. We
       have not traced the difference.
   * - 2
     - "azcomp and cavaz: architecture", The block, Signal path (auto-zero
       switch wells), and Figures and how the benches measure them
       (``decide``)
     - In compare with ``inp`` 0.9 V above ``inn``, stage 1's coupled gate
       heads for 2.8 V while its drain falls to about 1.6 V. The switch's
       gate-side junction conducts and C1p loses at least 0.3 V. With an
       auto-zero time constant near 9.4 ns, the 47 ns window leaves at least
       2 mV, more with slewing, and a following +1 mV input is decided low.
       ``decide`` only tries the opposite sign after full scale, which this
       error helps, and ``offset`` never overloads, so no row sees it.
     - Tie each auto-zero switch well to its stage output only during
       auto-zero and to ``vdd`` in compare. Give the ``.ac`` bench its own DC
       path. Add same-sign and within-phase cases to ``decide``.
     - R2. The suggested well switching removes the gmin path that sets the
       compare-state operating point, which ``stage1_ac`` and its gate check
       rely on.
     - Built for the three stages. Each auto-zero switch sits in a switched
       well, on its output in auto-zero and on ``vdd`` in compare, and an
       equaliser joins the outputs from 3 to 10 ns. On the extracted stage 1
       the bench ``stage1_overload`` (six zero-input periods, three full-scale
       periods of one sign, one zero-input period, for each sign) stores 0.017
       to 0.056 mV at the 30 points of its row, within 0.1 mV, and the largest
       forward bias of a coupled gate over its well is 0.21 V (row
       ``stage1_forward_bias``, at most 0.3 V). Stage 1 as first drawn stored
       -1.5 to -39 mV. A 1/0.5 um equaliser left -0.09 mV at ss, 125 C, 3.0 V
       on the schematic and is now 4/0.5 um, and a 0.2 ns closing edge of
       ``azb`` pulled the well 0.38 V below the gate at sf, -40 C, 3.0 V, so
       the bench closes the switches over 1 ns and the phase generator must
       do the same. The same-sign and within-phase cases of ``decide`` come
       with issue 11.
   * - 3
     - "azcomp and cavaz: architecture", The system bench, Bench (bit clock)
     - With one oscillation over five periods and 0.4 V of amplitude, the
       state can move 0.47 V between two samples and skip Vtr. On a jump from V0 to V1,
       ``outb`` of ``ref0`` falls and ``out`` of ``ref1`` rises after the same
       ``clk`` edge. If ``outb`` falls first, the OR dips and the DFF clocks
       an extra 1. If ``out`` rises first, there is no edge. The Python region
       tracking gives no bit, so instance mismatch or the Verilog-A view's
       edges decide, and one extra bit shifts the Von Neumann pairing of every
       later bit.
     - Register the OR on the falling edge of ``clk`` and use that register's
       output as the bit clock. Add direct jumps from V0 to V1 and from V1 to
       V0 to the bit-sense test.
     - R7
     - Not built yet, listed in the open items. The bit clock will be the OR
       registered on the falling edge of ``clk``, and the bit-sense test will
       hold direct jumps from V0 to V1 and from V1 to V0.

Review of revision 2
--------------------

Revision 2 of the plan was reviewed once (V1 to V4), and its restated
auto-zero rule once more with a two-node model of the stage 1 loop (W1 to W3),
as "Design review of the azcomp plan" (section "Review of revision 2") records.
The rows below are our record of them, with the test or run that covers each,
or the issue step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 22 18 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
     - status
   * - V1
     - With the switch wells moved to ``vdd`` in compare, a resistor from each
       coupled gate to its drain would give the ``ac`` bench its DC path. The
       drain is the gate's own inverting output, so the resistor is divided by
       (1 + A), and the high-pass corner lands near 1 kHz for stage 1 and
       3 kHz for the later stages. The 1 kHz gain reads some 20 dB low. A
       resistor large enough for that lets gmin pull the gate 19 mV off its
       drain.
     - serious
     - A noiseless inductor of at least 1e9 H from each coupled gate to its
       drain, a short at ``.op``. A run fails when the 1 kHz and 100 kHz gains
       differ by more than 0.1 dB.
     - The flatness check at every point, with a pytest just past 0.1 dB.
     - Built. ``preamp_ac`` and the stage ac benches hold each coupled gate
       with a 1e9 H inductor of the bench, and the flatness rows read at most
       0.012 dB on the extracted chain. The pytest just past 0.1 dB is in
       ``tests/test_preamp_noise.py``.
   * - V2
     - signoff renumbers the devices of the extracted netlist, so a bench
       cannot name the input gate's NMOS to read its channel conductance or
       drop its negative thermal noise. Naming it voids every run, and
       leaving its term in makes ``.noise`` read low or nan.
     - serious
     - The noise part of the ``ac`` bench in signoff's command form. It reads
       ``$SIGNOFF_NETLIST``, finds every fully-on NMOS by its nets and
       replaces its contribution by 4kT times its channel conductance.
     - A pytest of the device finder on a small known netlist, the replaced
       part printed at every point, one point against a schematic ``.noise``.
     - Built. ``benches/preamp_noise.py`` finds the two compare-gate NMOS by
       their nets at every point and prints the replaced part (5.5 to
       15.3 uVrms). ``doc/preamp_noise_check.sp`` names them in a schematic
       copy and agrees within 0.6% at tt.
   * - V3
     - Gate delays and the auto-zero loops are slowest hot, not cold, and the
       loop formula left out the input gate's resistance in series with C1.
       At ``ss``, 125 C, 3.0 V the stage 1 loop's slow time constant is near
       29 ns, 1.3 time constants in the window rather than 5. The 1 ns phase
       gaps shrink at ``ff``, -40 C, 3.6 V.
     - moderate
     - Every figure at all 45 crossings, the stage 1 loop with the input gate
       in series, and the input gates sized for that loop.
     - cavaz's loop figures at all 45 crossings with the worst pick tested in
       both orders, and the loop step deck (``doc/stage1_autozero_step.sp``)
       against the model at tt and at ss, 125 C, 3.0 V.
     - Built in the model and the sizing (issue 4). cavaz reads the gate
       delays from an inverter chain run at every crossing (1.43 times tt at
       ss, 125 C, 3.0 V) and sizes the input gates in ``design/azcomp.toml``.
       The stage 1 loop of trial 343 reads 22.2 ns in the model and 21.1 ns
       in ngspice at ss, 125 C, 3.0 V with a 3.3 kOhm gate. On the extracted
       stage 1 the bench ``stage1_keep`` and its post script hold the
       model's retention within 0.0026 at all 45 points, and
       ``stage2_keep`` and ``stage3_keep`` run the extracted chain (stage 3
       misses the model by up to 0.0996 at hot crossings, listed in
       ``signoff/pending``). The ``phases`` bench comes with issue 11.
   * - V4
     - The statistics rows are bound to the whole block, so signoff would run
       the 20,000-bit bench on the extracted transistor netlist, which takes
       hundreds of hours.
     - moderate
     - signoff's system bench is the short transistor form. The 20,000-bit
       run is ``cavaz system`` on Verilog-A cores characterised on the
       extracted netlist, joining signoff only if it fits the CI budget.
     - The measured run time of ``cavaz system`` in the README.
     - Not built yet. It comes with the system bench and the Verilog-A view.
   * - W1
     - The restated rule was to be judged by ``decide``, whose noise hides a
       stored error below about 0.7 mV. No bench measured it for stages 2 and
       3 or the whole block.
     - serious
     - Noiseless ``preamp_overload`` (the chain at every corner) and
       ``memory`` (the whole block) print the stored error after every
       auto-zero phase, and judge the rule. ``decide`` does not.
     - The project rows of the two benches.
     - Partly built. ``stage1_overload`` is the stage 1 form, noiseless, and
       reads the error after every sign's overload against rest (0.003 to
       0.025 mV on the extracted stage 1 of trial 343). ``preamp_overload``
       is the chain form and reads 0.011 to 0.11 mV, two points past
       0.1 mV, listed. ``memory`` comes with issue 11.
   * - W2
     - A loop that keeps a fraction r of its error each period piles up a
       repeated disturbance. At ``ss``, 125 C, 3.0 V with r near 0.3, three
       same-sign full-scale phases store 1.4 to 1.5 times the one-phase
       figure.
     - moderate
     - The rule is read after three same-sign full-scale phases, and cavaz
       prints r for every loop at every crossing.
     - The benches' phase sequences, and cavaz's r with its worst-pick test.
     - Built in cavaz (issue 4). ``cavaz size`` prints r of each loop at all
       45 crossings (``doc/size_run.txt``) and sizes against the error after
       three phases. The stage 1 of trial 343 keeps 0.14 at ss, 125 C,
       3.0 V in the model, and 0.085 of a plate step after 40 ns on the
       extracted cell (``stage1_keep``). ``stage1_overload`` runs three
       same-sign phases of each sign.
   * - W3
     - From a 10 mV start the loop leaves about 3 mV after one period and
       0.02 to 0.06 mV after five, so the first decisions after power-up are
       out of the offset and overdrive rows.
     - moderate
     - Decisions are valid from the sixth period after power-up. The views,
       the system bench and the Python reference drop the first five, and
       the crossing run prints the error after each period.
     - The crossing run.
     - Partly built. cavaz holds the error five periods after a 10 mV start
       within 0.05 mV (0.0007 mV on trial 343 at worst). The crossing
       run is listed in ``signoff/pending``.

Conditions of the preamplifier figures
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - failing case
     - fix
   * - A rerun outside the project failed forward-bias, decision and offset
       checks with an input at a rail, or with the auto-zero switches closed
       while the equaliser is closed.
     - The README states the input range and the bench's phase order.
