Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. Every
finding below has the case that fails, the change made and the run that shows it. Where the part
that would run the check is not built yet, the row says so, and the item stands in the pending list
(``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A constant-gm pump reference makes Icp·R1 move by 1.44 at ss and 0.73 at ff, which pushes the
       bandwidth past 3 MHz at ss and below 1 MHz at ff.
     - serious
     - The pump reference is k·VDD/Rb with Rb, R1 and R3 all res_high_po, so Icp·R1 follows only the
       supply. The constant-gm current stays for the oscillator tails.
     - ``benches/bias.py`` at tt, ss and ff: Icp·R1 0.1880 V at tt, -4.0% at ss and +4.4% at ff
       (``runs/bias-*.txt``). The ``model`` bench's bandwidth and phase margin rows at every lock
       point and pump setting.
   * - DR-2
     - Lock by count alone is declared on a loop that slips cycles or sits railed with 0.2% of error.
     - serious
     - ``lock_win`` flags any up or dn pulse longer than 1 ns, and lock needs a clean window as well.
     - ``make lockwin`` at tt, ss and ff: a 1.5 ns pulse is flagged and a 200 ps one is not. The
       ``logic`` bench cases ``pump_dead`` (pump off after the search, 0.47% left) and ``railed``
       (vctrl held at the window edge, 0.3% off) never assert lock and end in cal_fail, and the
       planted fault that ignores phase_wide fails both. The ``model`` bench fails when lock rises
       before the phase error has settled.
   * - DR-3
     - Counting one edge of fb_div2 leaves a search error of two counts (1.56%), beyond the fine
       range at ss.
     - serious
     - Count both edges, and give every band 4.5 band steps of fine range.
     - ``osc`` bench at tt, ss and ff: fine range 5.62, 5.02 and 5.91 band steps, with the reach
       either side of mid-rail. ``logic`` bench: ``rounding`` at eight start phases keeps the search
       within half a band step plus one count, and ``two_counts_up`` and ``two_counts_down`` lock.
   * - DR-4
     - cal_fail at an end band parks a loop that could lock.
     - serious
     - cal_fail only beyond the end band's reach, with an acquisition time-out, and end bands placed
       half a band beyond the targets.
     - ``osc`` bench at ss and ff: band 15 at 3.1597 GHz at ss and band 0 at 2.9737 GHz at ff, 8
       and 12 MHz beyond the half-band margin. ``model`` bench: cold starts from eight oscillator
       phases at ss (N = 25) and ff (N = 24) all lock (see TR-10). ``logic`` bench: 0.3% beyond an end band
       locks, 5% beyond sets cal_fail and parks. The reach allows one count once, 2 x step + 1
       counts, since a step at the top of the map is only about four counts and one count added to
       each step let 5% beyond band 15 pass (``doc/failures/logic-end-band-reach.md``,
       ``runs/logic.txt``).
   * - DR-5
     - A 0.3 µs settle and 1.2 µs after the step leave 36 to 40 ps of residual, and the step lands on
       a loop still acquiring.
     - serious
     - The loop bench presets band, vctrl and the filter, holds the pump for 0.3 µs while bias, servo
       and oscillator start from en, steps at 0.9 µs and runs 2.0 µs more. It fails when the 20
       cycles before the step or the last 20 move by more than 5 ps against the 20 before them.
     - ``loop`` bench (rows lock_tt and lock), and the settled-check unit tests in both orders. The
       two windows before the step differ by 0.2, 1.2 and 1.4 ps at tt, ss and ff, after the settling
       run's preset was moved to the fitted curve's own lock point (CR-6).
   * - DR-6
     - Warming from -40 to 125 °C after calibration needs 157 mV more vctrl than is left at ss.
     - moderate
     - 4.5 band steps of fine range leave 0.6 step for drift.
     - ``make drift`` (model, outside CI): N = 24 locks in band 2 at ff, 1.71 V and -40 °C, warming
       to 125 °C moves the band by -0.712%, and vctrl stays within 0.892 to 0.989 V, 0.421 V inside
       the window, with lock held (``runs/model-drift.txt``, after CR-4).
   * - DR-7
     - A lost reference freezes the logic with lock asserted and blocks status reads.
     - moderate
     - APB on pclk with synchronisers, and a watchdog on fb_div2 that drops lock and parks the loop
       after 32 fb_div2 cycles without clk_ctrl (64 cycles let lock fall only 1.08 µs after the
       reference stopped).
     - ``logic`` bench case ``reference_lost`` at four start phases: lock falls 0.57 µs after the
       reference stops, a STATUS read completes with ref_lost and loss_of_lock set, and the search
       runs again and locks when the reference returns.
   * - DR-8
     - CI time left out the fault runs.
     - moderate
     - Faults aim at short benches only.
     - Wall and CPU time of the whole ``.ci/run``, recorded in the README. The loop bench alone
       takes about 103 CPU minutes over the three corners, so the 180-minute budget is not met yet.
   * - DR-9
     - The filter resistors give 0.15 to 0.20 ps of jitter, not 0.05 ps.
     - moderate
     - The budget carries 0.20 ps for the resistors, with R3 at most R1/2.
     - ``model`` bench prints every jitter term at every corner (estimate). The filter resistors
       give 0.137, 0.200 and 0.101 ps at tt, ss and ff, so ss sits at the budget. ``tests/test_jitter.py`` checks the filter
       noise at vctrl against 4kTR by hand values.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - With C2 from each source to vss and the centre tap decoupled to vss, each half is a Colpitts of
       its own. The common mode near 4.3 GHz sees less coil loss than the wanted mode, and a bench
       started from a differential initial condition never shows it.
     - serious
     - C2 sits only between the sources, and the centre tap reaches its decoupled bias through a
       damping resistor.
     - ``make osc`` starts through en with an asymmetric load and no initial condition, and prints
       the common-mode to differential ratio (cm_ratio).
   * - SR-2
     - Bandwidth follows the pump current, so the 100 µA setting gives about 0.85 MHz at tt, below the
       1.0 MHz floor, while the row is judged only at the reset setting.
     - serious
     - The four settings are 7.72, 8.22, 8.72 and 9.22 units of 25 µA (about 201, 213, 226 and 239 µA
       at tt), so that they span 1.19:1 and leave room for the oscillator's gain spread over the lock
       points (CR-8). For the oscillator's gain and its control input (about 1.2 pF behind 6 to 12 ns,
       CR-1) the filter is R1 6.26 kΩ, C1 74.3 pF, C2 0.25 pF, R3 1.03 kΩ and C3 0.25 pF.
     - ``model`` bench at both end bands of each target, both N and every setting, with the control
       input measured at each corner (figures in the README's results table).

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, by reading its netlists, benches and logs
and by running its benches at ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - R2 of ``vco_core`` had L = -0.56 µm. ngspice set it to 1 mΩ with only a warning, and the
       device cannot be drawn.
     - serious
     - Real resistor sizes and a re-derived staggered varactor bias (R1 7.5 µm, R2 55 µm and R11
       23 µm at 0.5 µm width).
     - ``tests/test_netlist_sizes.py`` rejects any kit device of zero or negative size under
       ``build/xschem``, and every bench fails on the warning "resistance too low or not given".
   * - LR-2
     - The dummy node of the steered pump integrated the loop's own pulses (one 0.5 ns dn pulse
       lifted it about 100 mV), and the servo retrimmed the up current over many reference cycles,
       so the transistor loop overshot (model_agreement 22.6% at tt).
     - serious
     - A unity-gain buffer holds the dummy at vcp, and the trim comes from a full replica of the pump
       that no pulse reaches, held at vcp by its own servo. It settles from en with no preset.
     - ``benches/pfdcp.py servo``: one 0.5 ns dn pulse moves the up current by -0.019%, -0.019% and
       -0.021% at tt, ss and ff (limit 0.5%). The servo settles 219, 269 and 168 ns after en.
       model_agreement 17.0% at tt and 11.6% at ss (``loop`` bench).
   * - LR-3
     - The self-biased inverter chains moved -211 ps/V at tt and -336 ps/V at ss, with a duty of
       0.73 at ss.
     - serious
     - Two CML stages with mirrored tails, then a split-gate converter and driver whose gates are
       AC-coupled and biased from replicas.
     - ``benches/buffer.py`` at tt, ss and ff: worst edges -59.6, -66.5 and -52.3 ps/V, duty 0.511 to
       0.523 from 0.5 to 2.4 V of input (``runs/buffer-*.txt``).
   * - LR-4
     - The band map missed the range at ff (band 0 started at 3.016 GHz) and left no margin at ss
       (band 15 at 3.089 GHz at mid-rail).
     - serious
     - Bands 0 and 15 at 2.730 and 3.359 GHz at mid-rail at tt, with 15 fF of bank bus wiring a side
       and 1 fF a unit on each bottom plate estimated in the schematic. The gain rises to about
       210 MHz/V, because 4.5 band steps of 42 MHz at ss need it, and the filter follows it.
     - ``osc`` bench at tt, ss and ff: range 2.46 to 3.77 GHz over the corners, overlap at least
       0.768, fine range 5.02 to 5.91 band steps, band 15 at 3.1597 GHz at ss and band 0 at
       2.9737 GHz at ff. The gain curve is 1.86:1 at ff, over its budget (pending). On the drawn
       bank's extraction that placement put band 15 at 3.0783 GHz at mid-rail at ss, below
       3.125 GHz (``runs/osc-extracted-*.txt``), so the map was placed again over the extraction
       with 4.65 µm units, a 4.657 nH coil and a 2.2 mA tail. The small bits' wiring then made
       the code 7 to 8 step about 1.45 times its neighbours in frequency, and ``make crossings``
       read a fine range of 4.21 band steps at ss, -40 °C, 1.89 V. The units of bits 0 to 3 are now
       4.76, 4.66, 4.61 and 4.56 µm (bank_dnl 0.083, 0.076 and 0.091 LSB at tt, ss and ff) and the
       coil 4.676 nH. With the varactor B gate's current raised (TR-3) band 15 sits at 3.1551 GHz
       at ss and band 0 at 2.9729 GHz at ff, and the fine range is 5.34, 5.05 and 5.76 band steps
       at tt, ss and ff (``osc`` bench, bank extracted, ``runs/osc-*.txt``) and at least 4.62 at
       the eight range ends (``runs/crossings-ranges.txt``; ``doc/failures/bank-small-bit-wiring.md``,
       ``runs/bank-dnl-attempts.txt``).
   * - LR-5
     - At ss bands 0 to 8 were still starting after 160 ns, the slowest after 399 ns.
     - moderate
     - Followers in isolated p-wells with the body on the source, 1.8 mA tails and 16 µm switches a
       unit, and a bench that measures the start-up time.
     - ``osc`` bench checks the swing every 20 ns up to about 2 µs after en, fails only when a band
       does not start or its swing still moves, and prints startup_low_ns and startup_high_ns: 232
       and 105 ns at ss.
   * - LR-6
     - The whole-loop operating point failed at ff, the bench ran into its 60-minute limit, and the
       tt start state moved when iteration limits changed.
     - serious
     - Every loop deck starts with uic and searches no operating point. Only the band, divider and
       pump pins, hold, vctrl, vcp and C1 are preset, en steps high at 1 ns, and the pump is held and
       the reference withheld until 0.3 µs.
     - ``loop`` bench at ff (``runs/loop-ff.txt``): the transistor loop starts through en and counts
       25 in every cycle. Its settling run fails the check before the step (LR-6 itself is mended).
   * - LR-7
     - A 1 mA ideal current pulse into ``xana.gp`` started the tank.
     - moderate
     - The oscillator starts from the bias through the en step, as in the ``osc`` bench.
     - ``loop`` bench at tt, ss and ff.
   * - LR-8
     - At 16 points a cycle trap integration runs the tank about 1.3% slow, and the bench took its
       band from such a run.
     - moderate
     - The band and first preset come from the ``osc`` bench's tuning map at 50 points a cycle, and
       the ten-cycle runs of the two-run form use 50 points a cycle.
     - ``loop`` bench at tt prints oscillator_offset_pct (1.53% on this release's cells). Range rows come only from the
       ``osc`` bench.
   * - LR-9
     - ``wrdata`` at 9 digits printed two time points 1 fs apart as equal, and a valid 29-minute
       record was refused.
     - moderate
     - Every run's ``.spiceinit`` sets ``numdgt=15``.
     - ``tests/test_measure.py``: a 1 fs pair at 16 digits reads back in order through the crossing
       finder, and the same pair at 9 digits is refused.

Review of the corner runs
-------------------------

The benches of every row were run at tt, ss and ff and at the four crossings, and their records and
decks were read against each other.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - vctrl reaches the varactors through R5 and R6 of ``vco_core``, so the oscillator follows a node
       about 1.1 pF behind 7 ns. The model left it out, gave about 10° too much phase margin, and
       the transistor loop overshot it (model_agreement 21.2% at tt).
     - serious
     - The ``model``, ``pfdcp`` and ``loop`` benches measure the control input at their corner and
       carry it, and the filter was chosen again with it (SR-2).
     - ``loop`` bench: model_agreement 6.86%, 7.84% and 6.84% at tt, ss and ff. The behavioural loop
       matches the linear model to 0.17% of the step (``tests/test_model.py``).
   * - CR-2
     - The oscillator benches read each vctrl level 20 ns after the step, but the frequency settles
       with a tail of about 20 ns, so gains read 10 to 30% off and one ss lock point read 347 MHz/V.
     - moderate
     - A level waits 80 ns, and 120 ns after a step of more than 0.35 V or the first band change.
       The ``pfdcp`` gain run reads 80 to 90 ns after its step.
     - ``build/runs/osc/levelstep`` probe, within 0.5 MHz of a 100 ns read; ``runs/osc-*.txt``.
   * - CR-3
     - The oscillator pushed -67 MHz/V at tt and -134 MHz/V at ss, because the varactor bias string
       ran from vdd with 0.27 V of headroom and its current followed vdd.
     - serious
     - The centre tap is fed with 0.5 V of headroom from a cascoded string, and the varactor gate
       bias comes from its own branch into two stacked nfet diodes.
     - ``runs/pushing-attempts.txt``: +19, -6 and +19 MHz/V at tt, ss and ff. ``ripple`` bench, with the
       buffer's bias filtered as well (CR-11): 4.22, 4.07 and 3.78 ps at tt, ss and ff.
   * - CR-4
     - At ff, 1.71 V and -40 °C the bias cell stayed in its start-up state (vp tied to vn at 0.63 V),
       so the oscillator never started.
     - serious
     - The start-up device pulls vp to vss instead of tying it to vn, so the start-up always releases.
     - ``runs/bias-startup.txt`` at tt, ss, ff and every crossing, with the operating point unchanged
       in every printed digit; ``make drift`` starts and locks there.
   * - CR-5
     - At the default reltol the ``pfdcp`` loop left 6 to 13 ps of solver error in the static phase
       error.
     - moderate
     - The loop deck runs at reltol 1e-4, within 0.3 ps of 3e-5.
     - ``runs/pfdcp-speed.txt``.
   * - CR-6
     - The ff settling run was preset where a straight line through the map meets the target, 12.9 mV
       off the fitted curve's own lock point, and failed its settled check.
     - moderate
     - The preset is the fitted curve's lock point, trimmed by short held runs to 0.5 mV.
     - ``loop`` bench at ss and ff (DR-5 row).
   * - CR-7
     - The ten-cycle run starts from the map's lock point without a trim on its held frequency, 11.7
       and 15 MHz slow at ss and ff, so the imposed 300 ps lag grows before the pump turns it.
     - moderate
     - The bench reads its band, curve and control input with the top level's 8 fF on each tank
       node, and the ten-cycle run trims vctrl inside its own hold by a 1 ns charge on vcp before it
       switches to the fine step.
     - ``loop`` bench at ss and ff: correction_sign 1, the 300 ps lag falling to +77 and +92 ps.
   * - CR-8
     - The gain falls near the top of the pump window (113 MHz/V at 1.39 V at ff, 126 MHz/V at 1.49 V
       at tt), where the end-band lock points lie, so the lowest pump settings miss the 1.0 MHz floor.
     - serious
     - The pump's settings were drawn closer together (1.19:1 instead of 1.5:1, SR-2), so the gain's
       spread over the lock points fits the row. The gain still falls at the top of the window.
     - ``model`` bench: bandwidth at every corner, lock point and setting (README results table).
   * - CR-9
     - Device bypass (``.option bypass=1``) in the loop bench's decks made the oscillator's control
       input draw a false 0.5 to 0.9 µA from vctrl, against under 0.05 µA without it.
     - moderate
     - The loop bench reads the oscillator (band, curve and control input) without bypass, and the
       transistor loop decks (the ten-cycle run and the whole loop) now run without it too, at about
       the same CPU time on the present cells.
     - ``loop`` bench at tt and ff without bypass: model_agreement 3.07 and 3.26% against 4.63 and
       11.14% with it (``runs/loop-nobypass-tt.txt``, ``runs/loop-nobypass-ff.txt``). The 12 ps
       that then remained between the whole loop and the settling run of ``make loop-forms`` came
       from the reference buffer (TR-17).
   * - CR-10
     - At ff, 125 °C and 1.71 V the pump's up and dn currents matched only to 2.95% at vcp 0.3 V: the
       source units alone gave more than the sink, so the servo's trim sat at the rail.
     - moderate
     - Source units at 77.5% of a unit instead of 85%.
     - Four-crossing run (``runs/crossings-summary.txt``): -0.81% there; block bench 1.70%, 1.33%
       and -0.60% at tt, ss and ff.
   * - CR-11
     - At ff, 125 °C and 1.71 V the buffer's duty was 0.555. Its reference followed vdd by 95%/V and
       added about 1 ps to ripple_jitter at ss.
     - moderate
     - Output pull-down widened to 14 µm. The mirror gates take the reference through 17 kΩ with
       1.6 pF to vss; a 51 kΩ, 3.2 pF filter started the buffer only 300 to 400 ns after power-up,
       after the loop's hold.
     - Four-crossing run (``runs/crossings-summary.txt``): duty 0.474 to 0.525 at the four
       crossings; ``buffer`` bench at tt, ss and ff; the loop bench starts at every corner.
   * - CR-12
     - The divider bench stopped at ss with res and cap low: from a random start state the first
       divider edge came 0.27 of an input period late, and the bench read that as a wrong count.
     - minor
     - The bench takes a period more than a quarter of an input period from a whole number as not yet
       settled, and still needs three settled whole periods.
     - Four-crossing run (``runs/crossings-summary.txt``): the first cell reaches 3.6 GHz there, as
       at ss.
   * - CR-13
     - The ``pfdcp`` loop deck's operating point is marginal: with KLU every stepping method failed for
       one ff mismatch sample, ngspice went on from vctrl at 0.31 V, and the sample stopped unlocked,
       which failed the spec check of the clean-clone run.
     - serious
     - The deck is solved again with the sparse solver when source stepping fails, and the bench stops
       when both fail.
     - ``pfdcp`` bench at ff, all ten samples, after the change; not yet a whole CI run.

Review of the corners release
-----------------------------

The release that held every row at tt, ss and ff on the schematic was reviewed by reading its
netlists, benches, logic and run records, by running the logic in Icarus and the linear loop model,
and by a clean-clone CI run. This section holds the findings on run time, on the benches, on the
first divider cell at the ends of the temperature and supply ranges, and on the control logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - A clean-clone ``.ci/run`` took 242 CPU minutes and 83.5 minutes of wall time on 8 cores, so a
       2-core machine needs more than CI's 120 minutes before the bank and the flow are added.
     - serious
     - ``loop`` runs the two-run form at every corner, tt included, and the whole transistor loop at
       tt is the recorded target ``make loop-forms``. ``pfdcp`` starts each sample's oscillator from
       its operating point, reads the loop over 20 reference edges and continues a drifting sample
       in the same run. ``ripple`` settles at the coarse step, records one ripple period at 200
       points a cycle and finds its band in two checks. ``model`` takes its ISF from 12 kicks and
       reads its band map and curves in one session. ``osc`` starts its bias at the coarse step.
       Each circuit fault is aimed at a row of its figure at tt alone.
     - Clean-clone ``.ci/run`` of d84fd1d pinned to two cores: 123.3 CPU minutes and 71.3 minutes
       of wall time, SIGNOFF OPEN with only the flow rows open (``runs/ci-d84fd1d.txt``), against
       155.7 for 5d22fb6 (``runs/ci-5d22fb6.txt``). The ``loop`` bench takes 38.2 of them, over
       the 36 that the plan gave it. With the repairs of TR-2, TR-4, TR-5 and TR-9, b0b6892 took
       126.5 CPU minutes and 72.7 minutes of wall time under the same conditions, the ``loop``
       bench 36.3 of them (``runs/ci-b0b6892.txt``). With the drawn bank's own configuration added,
       the clean-clone run of ca221e5 on a faster machine, eight cores and not pinned, took 63.6 CPU
       minutes and 16.2 minutes of wall time, the ``loop`` bench 16.8 of them
       (``runs/ci-ca221e5.txt``). With the bank's extraction in every bench and the loop bench's
       finer settling run, bc6efe8 took 86.3 CPU minutes and 25.1 minutes of wall time beside
       ``make crossings`` on four other cores, the ``loop`` bench 35.7 of them
       (``runs/ci-bc6efe8.txt``). With the trimmed bank, d6d2bdf took 94.9 CPU minutes and 25.7
       minutes of wall time, the ``loop`` bench 42.4 of them, its ten-cycle hold retrimming twice
       at tt and ss (``runs/ci-d6d2bdf.txt``). With the varactor B gate's current raised, 08082c4
       took 77.0 CPU minutes and 21.6 minutes of wall time, the ``loop`` bench 32.3 of them
       (``runs/ci-08082c4.txt``).
   * - TR-2
     - At ss, -40 °C and 1.71 V the first divider cell counted 26 for 25 from about 3.33 GHz, below
       the oscillator's top of 3.36 GHz there, and the divider bench's sweep started above it.
     - serious
     - The q flop's three-high pull-up (M1 to M5) is 6 µm in two fingers instead of 4 µm in one, so
       qx charges in time in the cycle that ends a swallow. The divider bench sweeps from 0.95 of
       the oscillator's top at its corner, which ``make crossings`` hands it from the ``osc`` run at
       the same range end, and prints each modulus's highest pass against 1.05 of the top.
     - ``make crossings`` at the eight range ends (``runs/crossings-divider-*.txt``, summary
       ``runs/crossings-ranges.txt``, schematic): both moduli pass at least 19% above 1.05 of the
       top, the least at ss, -40 °C, 1.71 V (4.20 GHz by 25 against 3.53 GHz);
       ``runs/divider-tt.txt``; ``tests/test_divider.py``.
   * - TR-3
     - The ``model`` bench judged bandwidth and phase margin only at the lowest and highest band that
       reach each N, while the oscillator's gain peaks inside the window.
     - serious
     - Every band that reaches each N is judged at its own lock voltage and every pump setting, and
       the worst points are printed with N, band, setting and gain.
     - ``model`` bench at tt, ss and ff: 1.071 to 2.760, 1.315 to 2.865 and 1.012 to 2.478 MHz,
       at least 62.4°, 57.8° and 60.2° (``runs/model-*.txt``). At the eight range ends of
       ``make crossings`` (``runs/crossings-model-*.txt``) three ss ends missed: up to 3.082 MHz at
       -40 °C, 1.71 V, 0.477 to 3.520 MHz at -40 °C, 1.89 V and up to 3.075 MHz at 125 °C, 1.89 V.
       On the extracted bank the clean-clone run of bc6efe8 reads 1.078 to 2.698, 1.116 to 2.506
       and 1.094 to 2.276 MHz at tt, ss and ff, and ``make crossings`` misses at two ends, up to
       3.027 MHz at ss, -40 °C, 1.89 V and down to 0.955 MHz at ff, -40 °C, 1.71 V. With the
       trimmed bank the clean-clone run of d6d2bdf reads 1.011 to 2.801, 1.125 to 2.608 and 1.328
       to 2.291 MHz, and ``make crossings`` misses at one end, 0.968 MHz at ff, -40 °C, 1.71 V
       (band 3 locked at 1.299 V, 122.3 MHz/V). With the varactor B gate's diode stack fed 37.5 µA
       instead of 25 µA the gain holds better at the top of the window, and ``make crossings``
       passes at all eight ends, 1.008 to 2.940 MHz with at least 58.6°
       (``doc/failures/bandwidth-cold-ff-window-top.md``, ``runs/crossings-ranges.txt``); the
       clean-clone run of 08082c4 reads 1.237 to 2.413, 1.144 to 2.524 and 1.316 to 2.157 MHz at
       tt, ss and ff, with at least 64.6°, 60.4° and 63.7°.
   * - TR-4
     - A DIV write and a CTRL write with restart 30 ns apart cancelled their restart flags in the
       field synchroniser, so N changed from 24 to 25 with no search in 1 of 8 phases.
     - moderate
     - The fields cross into clk_ctrl by a request and acknowledge handshake, and a write that lands
       while a transfer is open goes with the next one. Any change of N starts calibration, also
       with auto_recal cleared. A restart that arrives before the search has made its first
       decision starts it again.
     - ``logic`` bench, cases ``write_div_ctrl`` and ``write_ctrl_div`` at eight phases 2 ns apart:
       every pair gives two search starts, one completed search with all five windows at N = 25, no
       window at N = 24 after the writes, and lock at N = 25 (``runs/logic.txt``; the first logic
       gave one start at the 2 ns phase, ``runs/logic-first-crossing.txt``).
   * - TR-5
     - With no reference the clk_ctrl domain stayed in reset, and STATUS read all zeros for ever.
     - moderate
     - A watchdog on pclk watches a flag that clk_ctrl changes every four cycles and sets ref_lost
       after 32 quiet pclk cycles, also before the first enable. The fb_div2 watchdog still parks
       the loop.
     - ``logic`` bench, case ``no_reference``: STATUS 0x30 (ref_lost, and write_pending of TR-11)
       0.729 µs after enable, lock at N = 25 14.88 µs after the reference starts
       (``runs/logic.txt``).
   * - TR-6
     - At ss and ff model_agreement compared the model with the settling run, whose oscillator and
       dividers are the model's own.
     - moderate
     - model_agreement compares the model with the ten-cycle transistor run, cycle by cycle, from the
       same 300 ps divider offset, in percent of that offset. The settling run's comparison is still
       printed as ``model_step_pct``.
     - ``loop`` bench at tt, ss and ff: 7.11%, 1.65% and 4.92% (``runs/loop-*.txt``);
       ``tests/test_loop.py``. ``make loop-forms`` at tt: the whole loop and the settling run agree
       within 5.19% of the step (``runs/loop-forms-tt.txt``).
   * - TR-7
     - The ``model`` bench reused the name of the pump window's bottom for the lowest lock point,
       so the cold starts clipped at 0.3235 V at tt, and a lowest lock point within 0.1 V of the
       nominal one stopped the bench with a TypeError.
     - moderate
     - ``window_bottom`` and ``lowest_lock`` are kept apart, and the cold starts always get the
       window bottom.
     - ``tests/test_model.py``, both cases; ``model`` bench at tt, ss and ff with vmin 0.3 V.
   * - TR-8
     - The divider bench stopped with a traceback when its first sweep point failed, and the ``osc``
       bench's gain curve run overwrote the band map's record.
     - minor
     - A failed sweep point is a figure for each modulus, and each oscillator run keeps its own
       record, with the smallest swing printed with its band and level.
     - ``tests/test_divider.py``, ``tests/test_osc.py``; ``runs/divider-tt.txt``,
       ``runs/osc-*.txt``.
   * - TR-9
     - When the reference stopped at lock, vctrl fell to the rail before the watchdog parked the
       loop, while the notes said that clk_out stayed near the band's mid-rail frequency.
     - minor
     - The pump is not held earlier, because vctrl leaves the window within about two reference
       periods and a faster watchdog could trip during acquisition. The README states how far vctrl
       and clk_out fall before the loop is parked.
     - ``logic`` bench, cases ``reference_lost@0`` to ``@3`` (behavioural loop at tt): vctrl from
       1.013 V to 0.174 V and clk_out to 2.8467 GHz (-5.1%), parked after 0.551 to 0.559 µs
       (``runs/logic.txt``).
   * - TR-10
     - The ``model`` bench's eight cold starts differed only in the reference delay, so the
       oscillator met the count windows at the same phase and the same start ran eight times.
     - moderate
     - The oscillator's divider starts at eight phases spread over a whole period of fb_div2, and
       each start prints its phase at the first count window and its search counts.
     - ``model`` bench at ss and ff: phases 26.6 to 341.7° and 17.8 to 355.3°, widest gap 67.5°,
       6 and 7 different count sequences of 8; at ff five starts end in band 1 and three in band 2
       (``runs/model-starts-*.txt``); ``tests/test_model.py``.


Review of the range-ends release
--------------------------------

The release that brought CI within 140 CPU minutes and made the divider and the logic safe at the
ends of the temperature and supply ranges was reviewed by reading its changes, by a clean-clone CI
run, and by running the ``osc`` and ``divider`` benches at two further range ends and the logic at
two further sequences.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-11
     - Software wrote CTRL = 0x05 and 20 ns later DIV = 25, then gated pclk. The first snapshot
       crossed, but the DIV write waited for an acknowledge that needs pclk edges, so the loop
       locked at N = 24 while DIV read back 25, and nothing in STATUS showed it.
     - moderate
     - STATUS bit 5, write_pending, is set from a field write until clk_ctrl has loaded it and the
       acknowledge has returned to pclk. It falls within 8 clk_ctrl and 7 pclk cycles of the last
       write (478 ns at 20 MHz pclk, 151 ns at 300 MHz), and the README and the datasheet say that
       pclk must run until it reads 0.
     - ``logic`` bench, case ``write_pending`` at eight phases 2 ns apart: write_pending reads 1
       right after the writes and falls 100 to 120 ns after the DIV write at 100 MHz pclk; with
       pclk then stopped there is one search with all five windows at N = 25 and lock at N = 25
       (``runs/logic.txt``). A copy of the testbench that stops pclk straight after the writes
       locked at N = 24 and failed 6 of the case's 10 checks (run once, not kept). The case also
       runs from a random start state (seed 14).
   * - TR-12
     - The divider bench printed a missed 5% rule and still exited 0, so ``make crossings`` listed no
       failed run. A modulus that failed at the first sweep point left no ``fmax_nN_ghz``, and the
       summary printed "missing", as for a damaged record. The summary held each divider record
       against whichever ``osc`` record was present when it ran.
     - moderate
     - The bench exits 1 on a miss and 2 when it cannot run or stops. A modulus that fails at the
       sweep start prints that frequency as ``fmax_nN_below_ghz`` beside ``fail_nN_ghz``, and a wrong
       division at 3.0 or 3.125 GHz is counted in ``nominal_misses`` instead of stopping the bench.
       The summary holds each record against the top that the record states (the runner's
       ``MELCLK_OSC_TOP_GHZ`` line, the bench's opening line and ``top_ghz``, which must agree). It
       reads a failed first point as a miss with its figure and a record that cannot be read as
       damaged, and it lists the cells whose netlist times differ between the ``osc`` and
       ``divider`` records of an end. Note that a rebuild of unchanged schematics also changes those
       times.
     - ``tests/test_divider.py`` (a stand-in cell that fails at the first point exits 1 and prints
       ``fmax_n25_below_ghz``) and ``tests/test_crossings.py`` (a failed first point, damaged
       records, the swept top, records on different cells). ``make crossings`` ran whole once more
       on one set of cells, and ``runs/crossings-ranges.txt`` judges each divider record against
       its own top and flags no end with different cells. The exit status of a miss is shown by the
       unit tests alone, because every divider run passed.
   * - TR-13
     - The stock flow loaded only the typical library and the constraints declared one clock, so
       pclk, fb_div2 and every crossing went untimed and "no negative slack" held because nothing
       was checked. The kit has no library at the slow corner of 1.71 V and 125 °C.
     - serious
     - ``flow/run.sh`` runs the stock flow with CORNERS = slow fast on the kit's ss_100C_1v60 and
       ff_n40C_1v95 libraries (lower supply and milder heat than the slow corner, the fastest
       library for the fast one) and a 5% derate. The constraints declare clk_ctrl at 62.5 MHz,
       pclk at its top, fb_div2 at 78.3 MHz with its falling edge, in asynchronous groups with
       ``-allow_paths``, because OpenSTA drops bounds between groups without it. Each crossing
       has a bound of one destination period with clock latency ignored and no hold check. At
       400 MHz pclk missed setup by 1.83 ns at the slow corner. The APB decode is now registered
       in the setup phase and the watchdog count is a shift register, and the top pclk is 300 MHz
       (``doc/failures/logic-pclk-timing.md``).
     - ``flow`` bench (``runs/flow.txt``): worst setup +0.083 ns (pclk at the slow corner), worst
       hold +0.093 ns, 0 route and antenna violations, with each clock's slack at both corners.
       It fails on a missing clock, a clock with no timed path, an unconstrained endpoint or an
       unreadable line (``tests/test_flow.py``). ``runs/pclk-sweep.txt``: -0.062 ns at 3.0 ns,
       +0.083 ns at 3.333 ns.
   * - TR-14
     - The divider bench drove the buffer with 1.0 V peak to peak differential at 1.1 V common mode
       at every range end, whatever the tank gives there.
     - moderate
     - The ``osc`` bench prints ``top_swing_v`` and ``top_common_v``, the swing and the mean common
       mode of its band map reading at the highest frequency (band 15 at the top of the window). Its
       swing, like ``swing_v``, is half the differential peak to peak. ``make crossings`` hands both
       to the divider bench with the top, and at tt, ss and ff the bench reads them from
       ``runs/osc-CORNER.txt``. A record without them stops the bench unless ``--swing`` and
       ``--level`` are given. The source is still two antiphase sines through 50 Ω each, now at
       twice the swing peak to peak and at the tank's common mode, and the record states the drive.
     - ``make crossings`` at all eight range ends on the extracted bank
       (``runs/crossings-osc-*.txt``, ``runs/crossings-divider-*.txt``). Each divider record states
       the drive it used, from 0.702 V at 1.080 V at ss, -40 °C, 1.71 V to 2.160 V at 1.399 V at ff,
       125 °C, 1.89 V (trimmed bank). Both moduli pass 1.05 times the top at every end, by at least
       +19.0% (4.168 GHz by 25 against 3.5014 GHz at ss, -40 °C, 1.71 V). The records of tt, ss and ff
       (``runs/osc-*.txt``) hold the two figures. ``tests/test_divider.py`` reads the drive from an
       ``osc`` record and fails on a missing or garbled line.
   * - TR-15
     - hold, park and lock were plain expressions of a clk_ctrl flop and the XOR of an fb_div2
       toggle with its clk_ctrl copy. Synthesis could merge hold and park and rebuild the XOR and
       OR into a network whose inputs switch together.
     - minor
     - Each of pending, lock, hold and park is a gate module of its own
       (``rtl/melclk_keep_gates.sv``) that synthesis keeps as one cell (XOR2, NOR2B, OR2, OR2),
       with dont_touch through the flow. The fb_div2 toggle's path through them has a bound of one
       clk_ctrl period and no hold check, with the reason in the constraints.
     - ``flow`` bench: it reads the routed netlist and fails unless each output is driven by its
       kept cell, fed by the hold_q or locked flop and by the kept XOR of the lost_toggle and
       lost_seen flops (``runs/flow.txt``).
   * - TR-16
     - The ``loop`` bench at tt gave residual_error_ps 16.05 and step_error_pct 7.11 in the recorded
       run of b0b6892, and 21.29 and 7.96 on another machine for the same cells and bench code, each
       repeated exactly on its machine. The runs part at the settling run's release (divider edge
       +0.165 ps against +0.118 ps from its prediction).
     - minor
     - None in the bench, because no bench fault was found and the spread comes from rounding
       differences between hosts, amplified by the adaptive time step. The datasheet gives the
       loop figures of its own clean-clone run and states the spread with both readings.
     - The datasheet's results section, generated by ``doc/datasheet.py`` from the release's
       clean-clone run; ``runs/ci-b0b6892.txt``.
   * - TR-17
     - A kit clkbuf_2 drove refb, which rose in 173 ps against fb's 98 ps (tt), so the static phase
       error reached 56.9 ps (ss).
     - serious
     - ``refbuf`` copies the 2/3 cell's output stage.
     - ``pfdcp`` bench driven as melclk_analog, ``detector_edge_match``.
