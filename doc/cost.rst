Simulation cost
===============

CI runs ``make check``, which runs the unit tests, the layout structure check and the lock state machine's benches, and then ``signoff run`` on both configurations side by side. Each signoff run is offered every core (``-j`` with the machine's core count), so that the configuration that finishes first leaves no core idle while the other runs its last long benches. Their outputs are printed one after the other once both have ended. Every ngspice run uses one thread, as signoff's .spiceinit sets.

Each bench deck ends with ``shell sh $ROOT/benches/cpu_time.sh``, which prints the processor time of its ngspice process as ``cpu_time: N s``. ``tclsh analysis/bench_cost.tcl build/signoff/dorlay_KIT`` sums these lines by bench, and by fault for the benches that the faults check runs again. A run that printed no such line fails the sum, because it did not reach the end of its deck. The figures are processor time, not wall time. Under the CI run's load (both configurations at once, twice as many runs as cores) a run takes more processor time than alone: sample 1 of the SKY130 mismatch bench took 39.1 s in the CI run and 30.4 s alone.

Step limits and periods
-----------------------

Each deck sets its step limit as T over the parameter stepdiv and runs settle periods before the one it measures. The step is the largest whose figures agree with a run at a tenth of it, within 0.05 LSB for timing figures and 1 % for power, at tt and at the corner where the bench is nearest its limit. The comparisons are recorded with each bench (Delay cell, tap buffer and matched row, Step limits and periods; Interpolator, Step limit and periods).

.. list-table::
   :header-rows: 1

   * - Bench
     - Step limit, SKY130 / SG13G2
     - Transients a run, and periods each
     - Why the first periods are run
   * - delay_cell
     - T/400, 10 ps / 5 ps
     - 3 of 2.5
     - one period of settling, then the second edges; under a core-minute a kit, so not studied
   * - delay_row
     - T/200, 20 ps / T/400, 5 ps
     - 4 to 6 of 3 (the trim)
     - the second edges, and the power over the last two periods; SG13G2 keeps its step because row_power sits within 1 % of its line at ff_cold
   * - row_mismatch
     - T/100, 40 ps / 20 ps
     - 1 of 1.65
     - the first edges, since the row starts from its operating point
   * - interpolator
     - T/200, 20 ps / 10 ps
     - 1 of 1.06
     - none, since ideal ramps drive the inputs from the low state and the first edges are measured
   * - phase_detector
     - 2 ps for the offset search, T/200 for the decisions (20 ps / 10 ps)
     - 14 of half a period (the bisection), then 2 of 3
     - none for the search, which starts from the operating point; the decisions' first edges set the opposite state
   * - phase_detector_hot
     - T/200, 20 ps / 10 ps
     - 2 of 3
     - none, since the latches start from a forced state and the first edges must turn them
   * - tap_mux
     - T/100, 40 ps / 20 ps
     - 1 of 37
     - one period of settling at code 31, then one a code, the test settings and the lock mode; no run at a tenth of the step was made, because the trees' runs are void

Measured cost
-------------

Core-minutes of every bench in the CI run of commit 4278276 (``.ci/run`` on a fresh clone on eight cores next to a copy of the locked files, ``tclsh analysis/bench_cost.tcl`` on its build/signoff folders), against the lines of the architecture's budget table (Budgets, Simulation and CI). The budget's lines for the lock, standby, mismatch, DAC and regulator benches have no bench yet, and the tap_mux rail chain difference is not built. In that run the SG13G2 tap_mux runs at tt and sf reached signoff's 20-minute limit and printed no cpu_time line, so bench_cost.tcl refuses the SG13G2 folder, and its column sums the runs that ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a kit
     - SKY130
     - SG13G2
     - Budget line, SKY130 + SG13G2
   * - delay_cell
     - 5 corners
     - 0.32
     - 0.41
     - primitives, 15 + 30
   * - delay_row
     - 5 corners
     - 1.71
     - 4.99
     - primitives
   * - interpolator
     - 5 corners
     - 0.03
     - 0.03
     - primitives
   * - phase_detector
     - 5 corners and 40 samples
     - 7.81
     - 10.88
     - primitives
   * - phase_detector_hot
     - ff_cold at 125 C
     - 0.02
     - 0.04
     - primitives
   * - tap_mux
     - 5 corners
     - 59.59
     - 34.23 (3 runs)
     - primitives
   * - row_mismatch
     - 40 samples
     - 2.55
     - 3.07
     - row rail skew, 5 + 10
   * - delay_row, fault delay_cell_missized
     - 5 corners
     - 1.50
     - 4.83
     - faults, 15 + 30
   * - interpolator, fault interpolator_resistor_open
     - 5 corners
     - 0.04
     - 0.03
     - faults
   * - total
     -
     - 73.56
     - 58.51 (two runs missing)
     - about 130 + 250

The primitives come to 69.5 core-minutes on SKY130 and at least 50.6 on SG13G2, over their lines of 15 and 30, because the tap_mux bench alone takes 59.6 and, in its three runs that ended, 34.2. Its 37 periods of one rail's extracted trees with 17 tap buffers take 8 to 15 minutes of processor time a corner, and its runs are void while the trees do not work at speed. Both configurations run side by side, up to sixteen runs on eight cores, so a run's wall time can reach twice its processor time, and a tap_mux run can then pass the 20-minute limit. The phase detector bench takes 7.8 and 10.9, most of it in the 40 samples' offset searches. Both overruns are listed in the pending list. The faults' benches take 1.5 and 4.9, and the row rail skew bench 2.6 and 3.1, within their lines. In the CI run of commit 13f3558, with the same trees, the tap_mux bench took 60.9 and 56.7 and all benches 76.2 and 82.1.

Earlier runs, for comparison: the CI run of commit d1e44b8, with the first phase core, took 45.8 (SKY130) and 47.5 (SG13G2) core-minutes, of which the 33-node mismatch bench took 28.3 and 17.7 and the 33-node interpolator bench 4.1 and 5.3. On commit dbdaa62, with the trees' load on the row's detector buffers too, the whole came to 60.2 and 72.5. On commit 51ca24f (the row without detector buffers, the one-node interpolator and the phase detector, before the trees) it came to 13.5 and 22.7. The ring bench is a Python script on the drawn ring (about 0.5 s a corner), and signoff's drc, lvs and pex checks take under a minute of wall time a configuration, so neither is in the table.

CI time
-------

.. list-table:: ``.ci/run`` on a fresh clone of commit d1e44b8, next to a copy of the locked files
   :header-rows: 1

   * - Cores
     - Whole run
     - make check
     - signoff's faults check, SKY130 / SG13G2
   * - 8
     - 1087 s
     - 1071 s
     - 241 s / 351 s
   * - 2 (taskset -c 0,1)
     - 3327 s
     - 3274 s
     - 497 s / 682 s

On commit dbdaa62, with the row benches' heavier load, .ci/run took 1881 s on eight cores (make check 1859 s, the faults checks 267 s and 843 s). On commit 51ca24f, without the first phase core and before the trees, it took 638 s (make check 630 s), on commit bb8e5aa, with the first drawing of the trees, 1546 s (make check 1534 s), both while two more simulations ran beside them, on commit 13f3558, with the second drawing of the trees, 1621 s (make check 1612 s), and on commit 4278276, with the phase_detector_hot bench, 1735 s (make check 1725 s), all on eight cores. The two-core time of these commits was not measured.

Both runs ended with SIGNOFF OPEN on both configurations. The two-core run was made while other simulations ran on the remaining six cores, which its pinning kept off its own two. Its spec checks took 2656 s (SKY130) and 2441 s (SG13G2), against 659 s and 602 s on eight cores.
