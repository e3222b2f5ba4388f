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

Measured cost
-------------

Core-minutes of every bench in the CI run of commit d1e44b8 (``.ci/run`` on a fresh clone on eight cores, ``tclsh analysis/bench_cost.tcl`` on its build/signoff folders), against the lines of the architecture's budget table (Budgets, Simulation and CI). The budget's lines for the lock, standby, tap_mux, detector, DAC and regulator benches have no bench yet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a kit
     - SKY130
     - SG13G2
     - Budget line, SKY130 + SG13G2
   * - delay_cell
     - 5 corners
     - 0.99
     - 0.72
     - primitives, 15 + 30
   * - delay_row
     - 5 corners
     - 2.80
     - 7.50
     - primitives
   * - interpolator
     - 5 corners
     - 4.10
     - 5.31
     - primitives
   * - core_power
     - tt
     - 1.83
     - 1.49
     - primitives
   * - row_mismatch
     - 40 samples
     - 2.34
     - 4.24
     - row rail skew, 5 + 10
   * - mismatch
     - 40 samples
     - 28.32
     - 17.71
     - mismatch, 25 + 50
   * - delay_row, fault delay_cell_missized
     - 5 corners
     - 1.55
     - 5.75
     - faults, 15 + 30
   * - interpolator, fault interpolator_resistor_open
     - 5 corners
     - 3.86
     - 4.78
     - faults
   * - total
     -
     - 45.80
     - 47.49
     - about 130 + 250

The primitives come to 9.7 core-minutes on SKY130 and 15.0 on SG13G2, and the faults' benches to 5.4 and 10.5.

The row benches then took the trees' load, two gated inputs on every tap buffer output in place of the interpolator's resistors, which roughly doubles their devices. In the CI run of commit dbdaa62 they cost: delay_row 6.04 (SKY130) and 14.48 (SG13G2), row_mismatch 7.51 and 7.94, the mis-sized cell fault's delay_row runs 3.51 and 13.86, so the primitives came to 14.8 and 23.8, the faults' benches to 7.8 and 19.1, and the whole to 60.2 and 72.5 core-minutes. The SKY130 row_mismatch bench is then over its line of 5 core-minutes. The SKY130 mismatch bench is over its line by 3.3 core-minutes in this run, while alone its 40 samples take about 20. The ring bench is a Python script on the drawn ring (about 0.5 s a corner) and signoff's drc, lvs and pex checks took 43 s (SKY130) and 64 s (SG13G2) of wall time in this run, so neither is in the table.

The mismatch and core_power benches left the configurations with the first phase core, and the interpolator bench now holds one-node interpolators alone. At commit 1321866 it took 0.3 s of processor time a corner on SKY130 and 0.4 s on SG13G2 (``signoff sim signoff/dorlay_KIT.toml interpolator -j 2``, the cpu_time lines of its five runs), about 0.03 core-minutes a kit against the 4.10 and 5.31 of the 33-node bench above. In ``signoff run -j 2`` of each configuration (SKY130 started on commit 6250df8, SG13G2 on commit edd9285, summed by ``tclsh analysis/bench_cost.tcl``) the interpolator bench and the resistor-open fault's runs took 0.03 core-minutes each on both kits, and all benches together 5.67 (SKY130) and 12.86 (SG13G2).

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

On commit dbdaa62, with the row benches' heavier load, .ci/run took 1881 s on eight cores (make check 1859 s, the faults checks 267 s and 843 s). Its two-core time was not measured.

Both runs ended with SIGNOFF OPEN on both configurations. The two-core run was made while other simulations ran on the remaining six cores, which its pinning kept off its own two. Its spec checks took 2656 s (SKY130) and 2441 s (SG13G2), against 659 s and 602 s on eight cores.
