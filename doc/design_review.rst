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
     - ``make bias``: icp_r1_v at tt. The figure at every corner and the model's bandwidth rows are
       pending (corners and model issues).
   * - DR-2
     - Lock by count alone is declared on a loop that slips cycles or sits railed with 0.2% of error.
     - serious
     - ``lock_win`` flags any up or dn pulse longer than 1 ns, and lock needs a clean window as well.
     - ``make lockwin``: a 1.5 ns pulse is flagged and a 200 ps one is not. The logic cases are
       pending (logic issue).
   * - DR-3
     - Counting one edge of fb_div2 leaves a search error of two counts (1.56%), beyond the fine
       range at ss.
     - serious
     - Count both edges, and give every band 4.5 band steps of fine range.
     - ``make osc``: reach either side of mid-rail at tt. Corners and logic cases pending.
   * - DR-4
     - cal_fail at an end band parks a loop that could lock.
     - serious
     - cal_fail only beyond the end band's reach, with an acquisition time-out, and end bands placed
       half a band beyond the targets.
     - ``make osc``: end bands' mid-rail frequencies at tt. Model cold starts and logic cases pending.
   * - DR-5
     - A 0.3 µs settle and 1.2 µs after the step leave 36 to 40 ps of residual, and the step lands on
       a loop still acquiring.
     - serious
     - The loop bench presets band, vctrl and the filter, holds the pump off for 0.1 µs, settles to
       0.5 µs, steps and runs 2.0 µs more, and fails while the error still moves.
     - ``loop`` bench (row lock_tt), and the settled-check unit tests.
   * - DR-6
     - Warming from -40 to 125 °C after calibration needs 157 mV more vctrl than is left at ss.
     - moderate
     - 4.5 band steps of fine range leave 0.6 step for drift.
     - Model temperature ramp, pending (model issue).
   * - DR-7
     - A lost reference freezes the logic with lock asserted and blocks status reads.
     - moderate
     - APB on pclk with synchronisers, and a watchdog on fb_div2.
     - Logic bench case, pending (logic issue).
   * - DR-8
     - CI time left out the fault runs.
     - moderate
     - Faults aim at short benches only.
     - Wall time of the whole ``signoff run``, recorded in the README.
   * - DR-9
     - The filter resistors give 0.15 to 0.20 ps of jitter, not 0.05 ps.
     - moderate
     - The budget carries 0.20 ps for the resistors, with R3 at most R1/2.
     - Jitter script and the filter noise unit test, pending (model issue).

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
     - The four settings are 150, 175, 200 and 225 µA. At tt the linear model gives 1.01 to 2.19 MHz
       over them for gains of 100 to 146 MHz/V, but 150 µA at the window-end gain of 83 MHz/V gives
       0.88 MHz, so the case is still open.
     - The model bench must report the worst bandwidth and phase margin over every setting, pending
       (model issue).
