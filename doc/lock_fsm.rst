Lock state machine
==================

The lock state machine (rtl/lock_fsm.v) sets the supply DAC code from the phase detector. It runs on the reference clock, samples early and slow on every rising edge and moves the code until the row delay sits at T/2, then freezes the code and asserts locked. The code width N is a parameter: 10 on SKY130 and 8 on SG13G2 (9 is accepted as well). Other widths stop elaboration with an unknown module. The source is plain Verilog-2005 without system tasks, and it is read without a warning by Icarus (``iverilog -g2005 -Wall``), by Verilator (``--lint-only -Wall`` for N = 8, 9 and 10) and, for N = 8 and 10, by Yosys with read_slang. One Verilator warning is waived in the source, with its reason.

.. list-table:: States (register mode)
   :header-rows: 1

   * - State
     - Entered
     - Left
   * - SEARCH
     - at reset, on a release without a kept code, when an attempt is given up and when the local search falls back
     - after the last step of the table, to CHECK
   * - CHECK
     - after the search or the local search
     - to LOCKED when the decision turns between adjacent codes, to SEARCH at a limit
   * - RELOCK
     - on a release with a kept code
     - to LOCKED, to LOCAL when the kept code and its neighbour agree firmly, or to CHECK
   * - LOCAL
     - from RELOCK
     - to CHECK, or to SEARCH when every step pointed the same way
   * - LOCKED
     - from CHECK or RELOCK
     - only on pd, preload_en or reset
   * - PAUSE
     - while pd (after its synchroniser) or preload_en is high
     - to RELOCK or SEARCH one edge after both are low

Trials and votes
----------------

Every decision is a trial. The code is set, the state machine waits a number of cycles from a table, and then takes three samples of early and of slow on three consecutive rising edges. The majority of each decides, and the code moves up when slow is set or early is clear. A trial therefore lasts its wait plus two cycles, and the next trial starts on the edge of the third sample.

Two properties of a trial are kept beside the majority. A trial is clean when neither output changes more than once in its last eight samples, because VDDL settles without overshoot and a real decision can change only once while it settles. A trial that is not clean counts as noise. A trial is firm when it is clean, slow was low in every sample, and the last FIRM_RUN (3) samples of early agree. The state machine also counts the trials in a row whose samples all saw slow low (register calm). Near the lock point the row delay is far below the guard's 8T/9, so a real detector keeps slow low there, while a detector that only produces noise rarely does so for many trials.

Search
------

After reset the code starts at the middle of its range, and the search moves it by a fixed sequence of steps, up or down as each trial decides. The steps shrink by a ratio of about 1.5 rather than 2, so the steps still to come always cover more than the step just taken. A trial decided the wrong way because VDDL had not settled is repaired by the later steps, as long as its error was smaller than that surplus. This lets the early trials wait one cycle instead of settling to half a code.

.. list-table:: Search tables of rtl/lock_fsm.v
   :header-rows: 1

   * - N
     - Steps, first to last
     - Waits, first to last but one (cycles)
   * - 10
     - 243 162 108 72 48 32 21 14 9 6 4 3 2 1 1
     - 1 for all fourteen
   * - 9
     - 108 72 48 32 21 14 9 6 4 3 2 1 1
     - 2, then 1
   * - 8
     - 48 32 21 14 9 6 4 3 2 1 1
     - 2, then 1

The waits were chosen for a regulator time constant of 1.5 cycles and a detector whose decision reaches the state machine half a period after it was made. The wait of a trial counts from the edge that sets its code, so with a wait of one cycle the second vote sees VDDL one and a half cycles after the code changed. The last trial of the search waits CHECK_WAIT (6 cycles) instead of a table entry, so that it is settled and can serve as the first half of the check.

Settled check and lock
----------------------

After the search the state machine walks one code at a time with settled trials (CHECK_WAIT, 6 cycles, enough for VDDL to come within 0.03 code after a one-code step). locked is asserted only when two adjacent codes give opposite firm decisions (the lower one up and the upper one down) and the last QUIET_TRIALS (11) trials, the pair included, all saw slow low. The code is then set to the lower code of the pair, which is the last code on the slow side, and frozen. Nothing changes the code or locked afterwards except power-down, preload and reset.

A code whose settled VDDL lies inside the arbiter's metastable band decides at random and is never firm. The walk therefore does not follow the majority of a trial that is not firm. It keeps the direction of the previous trial and steps over the code, and when the codes on either side of it give opposite firm decisions, locked is asserted with the code set to the middle one. A settled trial whose early output changed within its last FIRM_RUN samples is held, one cycle at a time, until it is firm or no longer clean, because VDDL may simply have crossed the arbiter's threshold late.

A trial that follows a one-code step from a settled trial starts with VDDL on the far side of the new code's own level, so a decision against the direction of the step cannot be reversed by further settling. When such a trial completes a lock pair, it ends as soon as it is firm instead of waiting out CHECK_WAIT. This shortens the last trial of every lock, including the neighbour's trial of a relock.

An attempt is given up, and the search starts again from the middle code, in three cases: the walk would leave the code range (a dead row or a stuck detector always ends here), the walk has taken WALK_LIMIT (8) steps, or more than UNCLEAN_LIMIT (3) trials of the attempt were not clean (noise on early or slow). No attempt that ends this way asserts locked.

Power-down and relock
---------------------

pd passes through two flip-flops. While it is high the code is kept, locked is cleared and nothing else happens. After release the state machine waits RELEASE_WAIT cycles (9 for N = 10, 7 for N = 8) for VDDL to return and then checks the kept code and its neighbour in the direction of the first decision. If the decision changes between them, locked is asserted again. If both point the same way with a firm neighbour, the lock point has moved, and a local search follows with steps of 8 (from the kept code), 4, 2 and 1, and then the settled check. If every one of these decisions pointed the same way as the kept code's, the lock point lies outside the window and the full search from reset follows. A neighbour that is not firm is stepped over as in the settled check. A release with a kept code restores calm, so the relock pair alone can lock.

preload_en loads preload_code, clears locked and marks the code as kept, so that the next release, or the falling edge of preload_en when pd is low, starts a relock from it. preload_en and preload_code must be synchronous to clk.

A code is kept only after a lock or a preload. Reset forgets it, and so does every start of the full search after a fallback or an attempt that is given up. A power-down before the first lock, or during an attempt that has not locked since the full search started, therefore leaves no kept code, and the release starts the full search from the middle code as reset does. The edge that leaves PAUSE sets the middle code and takes no sample. The first trial counts its wait from that edge, as every search trial does from the edge that sets its code, so all three of its votes are taken after the release. With one cycle less, one vote would come from before the power-down, and at N = 10 the first step could go the wrong way while VDDL is still low after the power-down, further than the later steps can repair. The settled walk then runs to WALK_LIMIT before the search starts again.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - reference clock, rising edges
   * - rst_n
     - in
     - asynchronous reset, active low, to the middle code with locked clear
   * - pd
     - in
     - power-down, active high, synchronised inside
   * - early
     - in
     - arbiter: row delay shorter than T/2
   * - slow
     - in
     - guard: row delay longer than 8T/9, forces the code up
   * - preload_en, preload_code[N-1:0]
     - in
     - plant a kept code (benches)
   * - code[N-1:0]
     - out
     - supply DAC code, higher code for a shorter row
   * - locked
     - out
     - the code is frozen at a settled lock

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - N
     - 10
     - code width, 8 to 10
   * - TRIALS, STEP_TABLE, WAIT_TABLE
     - per N, as above
     - search steps and waits, 16 entries of 10 and 4 bits
   * - CHECK_WAIT
     - 6
     - wait of a settled trial
   * - RELEASE_WAIT
     - 9 (N = 10), 8 (N = 9), 7 (N = 8)
     - wait of the first relock trial after pd falls
   * - LOCAL_WAIT
     - 2, 1, 1
     - waits of the local search trials at 8, 4 and 2
   * - WALK_LIMIT
     - 8
     - settled steps before an attempt is given up
   * - UNCLEAN_LIMIT
     - 3
     - trials that are not clean before an attempt is given up
   * - FIRM_RUN
     - 3
     - equal samples of early at the end of a firm trial, 3 to 7
   * - QUIET_TRIALS
     - 11
     - trials in a row with slow low before a lock, 1 to 15

Verification
------------

The Icarus testbenches in tests/rtl hold a behavioural row (tests/rtl/row_model.v). Its delay falls linearly with VDDL, with the slope and the lock point set per case. VDDL follows the code through a first-order regulator whose time constant is given in cycles, and falls to zero in power-down. The arbiter and the guard decide at the falling reference edge from the row delay, each with an offset of either sign and a metastable band in which the decision comes from ``$random`` with a fixed seed. The arbiter's changeover near D = T (where it points the wrong way until 3T/2) is modelled, so the guard is exercised. ``tests/rtl/run.sh`` compiles and runs every bench in its own folder under build/rtl, checks that every expected case prints exactly one PASS or FAIL line and a final DONE line, and exits non-zero on a failure, a missing line, a missing tool or a watchdog. Limits are counted in cycles.

Lock cycles are counted from the first rising edge after rst_n rises or pd falls to the edge after which locked is high. The counter and the worst-case selection have their own bench (tb_meter), which checks 60 against 61 and 200 against 201 cycles, both orders of two unequal counts, and a lock that never comes or is unknown.

The sweep (tb_sweep) places the lock point at every offset from -50 to +50 codes around every multiple of 128 (N = 10) or 32 (N = 8), with fractions from 0.1 to 0.9 and an arbiter offset of plus or minus 0.0016 T (0.1 LSB) in turn. Points whose settled answer falls outside the code range are skipped. Each point runs a cold lock, a relock after 30 cycles of power-down, and a relock after the lock point has moved 20 to 26 codes, beyond the window of the local search. Every final code was within one code of the settled answer, and no count passed 200 cycles.

.. list-table:: Lock cycles of the sweep, ``tests/rtl/run.sh`` (stat lines of build/rtl/tb_sweep_n10/log.txt and tb_sweep_n8/log.txt)
   :header-rows: 1

   * - 
     - N = 10
     - N = 8
   * - lock points run
     - 807
     - 769
   * - cold lock, worst and mean
     - 71, 58.3
     - 58, 47.3
   * - relock with the kept code valid, worst and mean
     - 59, 18.1
     - 57, 16.1
   * - relock with fallback, worst and mean
     - 102, 89.2
     - 88, 76.3
   * - lock points over 60, 20 and 80 cycles
     - 379, 58, 807
     - 0, 36, 109

Against the lock table's budgets (95, 40 and 135 cycles) the cold lock and the fallback pass on both kits. The relock passes at all but 12 of 807 lock points (N = 10) and 3 of 769 (N = 8). In the traced cases the arbiter's threshold lay within about 0.02 code of the kept code or of its neighbour, so one of them was not firm, or was firm on the same side, and the relock stepped over it or ran the local search. Against the review's figures (60, 20 and 80 cycles) the cold lock passes for N = 8 only. The search takes 50 cycles for N = 10 and 39 for N = 8, the trial that completes the lock pair 3 to 8 more, and each further walk step 8. A relock of a valid kept code costs 14 to 20 cycles, and 21 to 26 where the neighbour's decision turns late because the lock point lies just below it. A fallback costs a relock pair, the local search and a full search from the middle code.

The interruption bench (tb_interrupt) starts a cold search from reset and raises pd at the falling edge after each of its rising edges, from the first after reset up to the lock edge. pd stays high for 1, 2, 5 or 12 cycles (12 is longer than RELEASE_WAIT for every width) and is then released. A further case raises pd for 5 cycles at each rising edge of the full search that follows a fallback (a lock, 30 cycles of pd, and the lock point moved 23 codes towards the middle of the range). The lock points are 4.3, a quarter of the range plus 0.2 (256.2 for N = 10), the middle code minus 2.3 and plus 0.5, three quarters of the range plus 0.5 and the top code minus 4.4, with the slope and the arbiter offset set as in the sweep. The cycles are counted as above, from the first rising edge after pd falls. pd reaches the state machine on the third rising edge after it rises, which comes after the release when pd is shorter than three cycles. A lock up to that edge is the one that the power-down cuts off, so the count goes on to the next lock. Every run must end within one code of the settled answer and within the cold budget of 95 cycles. When no lock came before pd took effect, the code must also be the middle code on the third rising edge after the release.

.. list-table:: Lock cycles after a power-down in a search, ``tests/rtl/run.sh`` at commit cd7e1a1 (stat lines of build/rtl/tb_interrupt_n10/log.txt and tb_interrupt_n8/log.txt)
   :header-rows: 1

   * - Case
     - N = 10, worst and mean (runs)
     - N = 8, worst and mean (runs)
   * - interrupted_search_pd1
     - 65, 59.3 (345)
     - 55, 47.8 (282)
   * - interrupted_search_pd2
     - 65, 59.0 (346)
     - 55, 48.1 (278)
   * - interrupted_search_pd5
     - 65, 59.3 (346)
     - 55, 48.2 (281)
   * - interrupted_search_pd12
     - 65, 59.3 (346)
     - 55, 48.3 (280)
   * - interrupted_fallback_search_pd5
     - 66, 59.4 (345)
     - 62, 50.0 (291)

Every run ended within one code of the settled answer, and every release without a lock started at the middle code. The same bench run against the state machine of commit bec612c gave 178 cycles in 3 runs of each cold search case for N = 10 (means 59.1 to 59.4), all at the lock point 256.2 with pd raised after the fourth to sixth rising edge. Its fallback case gave 65 cycles at worst for N = 10, and for N = 8 the cold search cases gave 54 cycles and the fallback case 60, all within the budget. pd_mid_search and reset_during_pd now take one cycle more than at that commit (56 and 57 cycles for N = 10, 55 for N = 8).

d_cosim
-------

``make`` builds the Verilated state machine for each width with ``ngspice -b vlnggen -- -GN=<n> rtl/lock_fsm.v`` in build/cosim/model_n10 and model_n8. The deck tests/cosim/lock_cosim.cir runs it in d_cosim against the same row made of B sources: a regulator (an RC from a B source of the code, off in reset and power-down), the row delay, the arbiter and the guard, and two flip-flops that hold the detector's decision from the falling edge. ngspice 45 hands the model its vector ports most significant bit first, in the order in which Verilator declares them (grouped by width, so code comes before locked for N = 8 and after it for N = 10). tests/cosim/cosim.py therefore writes the instance line from the model's own inputs.h and outputs.h. d_cosim shows the model's outputs somewhere between the clock edge and its next input event (the falling edge), depending on the time step. The deck takes the code into the regulator through flip-flops on the following rising edge, so the regulator sees every code exactly one period late, and it reads the code table a quarter period after the falling edge.

``tests/cosim/run.sh`` runs one stimulus a width (tests/cosim/stimulus_n10.txt and stimulus_n8.txt: cold lock, relock, a fallback, and a preload in power-down) in the deck and in Icarus (tests/cosim/tb_cosim.v, with the same one-period DAC delay and the deck's few picoseconds of event delay), and compares code and locked edge by edge. It also checks that the Icarus run does not change when the event delays move by 1 to 2 ps, so that the stimulus is not marginal, and that Icarus runs with the DAC delay set to half a period or to 1.25 periods do differ from the deck. A patched copy of the state machine (tests/faults/lock_fsm_last_vote.patch, whose arbiter vote follows only the last sample) is built and run in the deck, and its sequence must differ from the Icarus run. The comparison script has its own unit tests (tests/cosim/test_cosim.py).

Limitations
-----------

- The rejection of a noisy detector is statistical. tests/rtl/tb_noise.v, built with ``iverilog -g2005 -Ptb_noise.N=10 -Ptb_noise.MODE=5 -I tests/rtl -o tb_noise.vvp tests/rtl/tb_noise.v tests/rtl/row_model.v rtl/lock_fsm.v`` (N = 8, and MODE = 4 for outputs that change at random on every cycle) and run with ``vvp tb_noise.vvp +cycles=1000000``, counted no false lock in one million cycles for either width and mode, and none in three million cycles with MODE = 5 for either width. With QUIET_TRIALS at 9 the same detector still gave one false lock in three million cycles for N = 10.
- A release with a kept code restores calm, so a relock pair is judged by its own two firm trials only. No bench runs a noisy detector after a release.
- A lock across a code in the metastable band keeps that code, so the next relock starts from a code that is not firm and takes one or two more trials.
- A guard stuck low lets the state machine lock at D = 3T/2, where the arbiter turns as it does at T/2, if the row is longer than T at the code where the search ends. Only the guard prevents this.
- The release wait assumes VDDL returns with the regulator's time constant. A slower release, as the regulator's 16-cycle specification allows, needs a longer RELEASE_WAIT.
