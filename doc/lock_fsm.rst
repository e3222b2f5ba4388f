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
     - to LOCKED, to LOCAL when the kept code and the next two codes agree firmly, or to CHECK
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

The waits were chosen for a regulator time constant of 1.5 cycles and a detector whose decision reaches the state machine half a period after it was made. The drawn lock path and the detector deliver the decision one period later than this, and the state machine as written fails to lock with it in a closed loop on transistors. The wait of a trial counts from the edge that sets its code, so with a wait of one cycle the second vote sees VDDL one and a half cycles after the code changed. The last trial of the search waits CHECK_WAIT (6 cycles) instead of a table entry, so that it is settled and can serve as the first half of the check.

Settled check and lock
----------------------

After the search the state machine walks one code at a time with settled trials (CHECK_WAIT, 6 cycles, enough for VDDL to come within 0.03 code after a one-code step). locked is asserted only when two adjacent codes give opposite firm decisions (the lower one up and the upper one down) and the last QUIET_TRIALS (11) trials, the pair included, all saw slow low. The code is then set to the lower code of the pair, which is the last code on the slow side, and frozen. Nothing changes the code or locked afterwards except power-down, preload and reset.

A code whose settled VDDL lies inside the arbiter's metastable band decides at random and is rarely firm. The walk therefore does not follow the majority of a trial that is not firm. It keeps the direction of the previous trial and steps over the code, and when the codes on either side of it give opposite firm decisions, locked is asserted with the code set to the middle one. A settled trial whose early output changed within its last FIRM_RUN samples is held, one cycle at a time, until it is firm or no longer clean, because VDDL may simply have crossed the arbiter's threshold late.

The end codes (0 and the top code) have no code beyond them to step over. An end code whose trial is not firm and saw slow low, next to a code whose firm decision points at it, therefore locks in either order under the same quiet rule, with the code set to the lower code of the two. The walk turns back into the range from an end code that is not firm.

A trial that follows a one-code step from a settled trial starts with VDDL on the far side of the new code's own level, so a decision against the direction of the step cannot be reversed by further settling. When such a trial completes a lock pair, it ends as soon as it is firm instead of waiting out CHECK_WAIT. This shortens the last trial of every lock, including the neighbour's trial of a relock.

An attempt is given up, and the search starts again from the middle code, in three cases: an end code points out of the range with a firm decision in two trials in a row (a dead row or a stuck detector always ends here), the walk has taken WALK_LIMIT (8) steps, or more than UNCLEAN_LIMIT (3) trials of the attempt were not clean (noise on early or slow). One firm decision is not enough at an end code, because a code in the metastable band can look firm by chance (about one trial in twenty when every sample is random). The search trials at an end code, which the search repeats while its steps point out of the range, are not counted against UNCLEAN_LIMIT, because a code in the band there would otherwise give up the attempt on its own. No attempt that ends this way asserts locked.

Power-down and relock
---------------------

pd passes through two flip-flops. While it is high the code is kept, locked is cleared and nothing else happens. After release the state machine waits RELEASE_WAIT cycles (9 for N = 10, 7 for N = 8) for VDDL to return and then checks the kept code and its neighbour in the direction of the first decision. If the decision changes between them, locked is asserted again. If both point the same way with a firm neighbour, the relock checks one more code in the same direction before it concludes that the lock point has moved. The neighbour's decision points the way its code was stepped, so it may have been taken before VDDL settled. Also, a cold lock beside a code in the metastable band can take that code's random decision as firm and keep the code below the turn, and the code in the band, approached from below, then looks firm in the direction of the step. If the third code also agrees, a local search follows with steps of 8 (from the neighbour), 4, 2 and 1, and then the settled check. If every one of these decisions pointed the same way as the kept code's, the lock point lies outside the window and the full search from reset follows. A neighbour that is not firm is stepped over as in the settled check. A release with a kept code restores calm, so the relock pair alone can lock.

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

The Icarus testbenches in tests/rtl hold a behavioural row (tests/rtl/row_model.v). Its delay falls linearly with VDDL, with the slope and the lock point set per case. VDDL follows the code through a first-order regulator whose time constant is given in cycles, and falls to zero in power-down. The arbiter and the guard decide at the falling reference edge from the row delay, each with an offset of either sign and a metastable band in which the decision comes from ``$random`` with a fixed seed. The arbiter's changeover near D = T (where it points the wrong way until 3T/2) is modelled, so the guard is exercised. ``tests/rtl/run.sh`` compiles and runs every bench in its own folder under build/rtl (the sweep and the interruption bench for N = 10, 9 and 8, tb_lock for N = 10 and 8), checks that every expected case prints exactly one PASS or FAIL line and a final DONE line, and exits non-zero on a failure, a missing line, a missing tool or a watchdog. Limits are counted in cycles.

Lock cycles are counted from the first rising edge after rst_n rises or pd falls to the edge after which locked is high. The counter and the worst-case selection have their own bench (tb_meter), which checks 60 against 61 and 200 against 201 cycles, both orders of two unequal counts, and a lock that never comes or is unknown.

The sweep (tb_sweep) places the lock point at every offset from -50 to +50 codes around every multiple of 128 (N = 10), 64 (N = 9) or 32 (N = 8), with fractions from 0.1 to 0.9, a metastable band of 0.0001 T and an arbiter offset of plus or minus 0.0016 T (0.1 LSB) in turn. Points whose settled answer falls outside the code range are skipped. Each point runs a cold lock, a relock after 30 cycles of power-down, and a relock after the lock point has moved 20 to 26 codes, beyond the window of the local search.

A second set of points in the same bench places the arbiter's settled threshold 0.01 to 0.06 code above and below a code, in steps of 0.01 code. After a one-code step VDDL comes within 0.06 code of its final value after about 4 cycles and within 0.01 code after about 7, so at these points the decision of the code beside the threshold can turn after the votes of its trial. The codes are every seventh offset from -49 to +49 around the same multiples, and the top code. Every threshold runs once with the sweep's detector (the lock point moved by the arbiter offset so that the threshold stays in place) and once with an ideal arbiter (no offset and no band). The band spans 0.02 code either side of the threshold at the sweep's steepest slope and 0.04 code at its shallowest (N = 10, top of the range), so a code 0.01 or 0.02 code from the threshold decides at random once settled. These points run the same three locks, the fallback with a move of a whole number of codes, so that the threshold stays beside a code.

.. list-table:: Lock cycles of the sweep, ``make rtl`` at commit 9733731 (stat lines of build/rtl/tb_sweep_n10/log.txt, tb_sweep_n9/log.txt and tb_sweep_n8/log.txt)
   :header-rows: 1

   * -
     - N = 10
     - N = 9
     - N = 8
   * - sweep, lock points run
     - 807
     - 806
     - 769
   * - sweep, cold lock, worst and mean
     - 70, 58.4
     - 64, 53.4
     - 58, 47.3
   * - sweep, relock with the kept code valid, worst and mean
     - 35, 17.7
     - 32, 16.7
     - 31, 15.7
   * - sweep, relock with fallback, worst and mean
     - 109, 97.2
     - 103, 91.3
     - 96, 84.3
   * - sweep, lock points over 60, 20 and 80 cycles
     - 388, 48, 807
     - 12, 55, 806
     - 0, 38, 506
   * - near-code with the sweep's detector, lock points run
     - 1440
     - 1440
     - 1368
   * - near-code with the sweep's detector, cold lock
     - 71, 60.5
     - 66, 54.7
     - 60, 48.8
   * - near-code with the sweep's detector, relock
     - 35, 18.4
     - 33, 17.6
     - 33, 16.7
   * - near-code with the sweep's detector, fallback
     - 110, 99.4
     - 104, 92.8
     - 97, 85.6
   * - near-code with an ideal arbiter, lock points run
     - 1440
     - 1440
     - 1368
   * - near-code with an ideal arbiter, cold lock
     - 69, 58.9
     - 64, 53.5
     - 58, 47.8
   * - near-code with an ideal arbiter, relock
     - 23, 18.7
     - 22, 17.7
     - 21, 16.7
   * - near-code with an ideal arbiter, fallback
     - 108, 97.6
     - 102, 91.5
     - 95, 84.5
   * - every group, lock points over 95, 40 and 135 cycles
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0

Every final code was within one code of the settled answer, and no count passed 200 cycles. Against the lock table's budgets (95, 40 and 135 cycles) every lock point passes at every width. Against the review's figures (60, 20 and 80 cycles) the cold lock passes for N = 8 only, and the relock and the fallback for none. The search takes 50 cycles for N = 10, 45 for N = 9 and 39 for N = 8, the trial that completes the lock pair 3 to 8 more, and each further walk step 8. A relock of a valid kept code costs 14 to 20 cycles, up to 26 where the neighbour's decision turns late and is held, and 27 to 35 where the kept code and its neighbour agree and the relock checks one more code. A fallback costs a relock pair, the one more code, the local search and a full search from the middle code, 8 cycles more than before that code was checked.

The same benches run against the state machine of commit a6fb506, which went to the local search as soon as the kept code and its neighbour agreed, gave the same cold and relock figures for the ideal arbiter (relock worst 23, 22 and 21 for N = 10, 9 and 8) and fallbacks 8 cycles shorter. With the sweep's detector its relock passed 40 cycles at 35, 32 and 24 near-code points and at 12, 13 and 3 sweep points, mostly at 41 to 60 cycles where a cold lock beside a code in the band had kept the code below the turn. At thresholds within 0.04 code of an end code its cold locks and relocks took up to 380 cycles, and some had not locked after 400. The relocks of the issue's own table (an ideal arbiter at 248.02 and 234.97 for N = 8, 506.99 for N = 9 and 1017.99 for N = 10) took 14 to 23 cycles with that state machine in the sweep's loop, so its counts of 48 to 147 cycles were not reproduced.

The interruption bench (tb_interrupt) starts a cold search from reset and raises pd at the falling edge after each of its rising edges, from the first after reset up to the lock edge. pd stays high for 1, 2, 5 or 12 cycles (12 is longer than RELEASE_WAIT for every width) and is then released. A further case raises pd for 5 cycles at each rising edge of the full search that follows a fallback (a lock, 30 cycles of pd, and the lock point moved 23 codes towards the middle of the range). The lock points are 4.3, a quarter of the range plus 0.2 (256.2 for N = 10), the middle code minus 2.3 and plus 0.5, three quarters of the range plus 0.5 and the top code minus 4.4, with the slope and the arbiter offset set as in the sweep. The near-code cases run the same at eight thresholds: a quarter of the range, the middle code minus 3 and plus 2, and three quarters of the range, with the sweep's detector at 0.01, 0.02, 0.03 and 0.06 code from the code and with an ideal arbiter at 0.01, 0.02, 0.04 and 0.05. The cycles are counted as above, from the first rising edge after pd falls. pd reaches the state machine on the third rising edge after it rises, which comes after the release when pd is shorter than three cycles. A lock up to that edge is the one that the power-down cuts off, so the count goes on to the next lock. Every run must end within one code of the settled answer and within the cold budget of 95 cycles, and a run whose release finds a kept code within the relock budget of 40 cycles. When no lock came before pd took effect, the code must also be the middle code on the third rising edge after the release.

.. list-table:: Lock cycles after a power-down in a search, worst and mean (runs), ``make rtl`` at commit 9733731 (stat lines of build/rtl/tb_interrupt_n10/log.txt, tb_interrupt_n9/log.txt and tb_interrupt_n8/log.txt)
   :header-rows: 1

   * - Case
     - N = 10
     - N = 9
     - N = 8
   * - interrupted_search_pd1
     - 65, 59.3 (345)
     - 67, 57.0 (333)
     - 55, 47.8 (282)
   * - interrupted_search_pd2
     - 65, 59.0 (346)
     - 67, 57.1 (332)
     - 55, 48.1 (278)
   * - interrupted_search_pd5
     - 65, 59.3 (346)
     - 67, 56.8 (335)
     - 55, 48.2 (281)
   * - interrupted_search_pd12
     - 65, 59.3 (346)
     - 67, 57.0 (333)
     - 55, 48.2 (280)
   * - interrupted_fallback_search_pd5
     - 66, 59.4 (345)
     - 63, 52.5 (300)
     - 62, 50.0 (291)
   * - interrupted_near_search_pd1
     - 72, 61.3 (479)
     - 68, 55.3 (429)
     - 62, 52.5 (397)
   * - interrupted_near_search_pd2
     - 74, 61.2 (484)
     - 69, 54.8 (431)
     - 63, 51.6 (416)
   * - interrupted_near_search_pd5
     - 74, 61.5 (483)
     - 69, 55.4 (429)
     - 63, 52.1 (399)
   * - interrupted_near_search_pd12
     - 73, 61.2 (469)
     - 69, 54.6 (431)
     - 62, 52.5 (397)
   * - interrupted_near_fallback_search_pd5
     - 73, 63.1 (460)
     - 61, 54.9 (423)
     - 62, 50.2 (386)

.. list-table:: Runs of the same cases whose release found a kept code, worst (runs)
   :header-rows: 1

   * - Case
     - N = 10
     - N = 9
     - N = 8
   * - interrupted_search_pd1
     - 25 (11)
     - 31 (14)
     - 30 (15)
   * - interrupted_search_pd2
     - 24 (14)
     - 32 (12)
     - 18 (15)
   * - interrupted_search_pd5
     - 25 (13)
     - 31 (15)
     - 31 (16)
   * - interrupted_search_pd12
     - 25 (13)
     - 32 (13)
     - 30 (16)
   * - interrupted_fallback_search_pd5
     - 25 (13)
     - 23 (13)
     - 32 (16)
   * - interrupted_near_search_pd1
     - 25 (20)
     - 22 (17)
     - 21 (13)
   * - interrupted_near_search_pd2
     - 24 (20)
     - 25 (24)
     - 23 (29)
   * - interrupted_near_search_pd5
     - 25 (18)
     - 23 (19)
     - 22 (21)
   * - interrupted_near_search_pd12
     - 25 (17)
     - 23 (26)
     - 22 (17)
   * - interrupted_near_fallback_search_pd5
     - 25 (17)
     - 23 (16)
     - 23 (20)

Every run ended within one code of the settled answer, and every release without a lock started at the middle code. Against the state machine of commit a6fb506 the same bench gave the same worst counts and means within 0.1 cycle, but a run with a kept code took 42 cycles in four cases for N = 10 and 41 in three for N = 9. The same bench, before its near-code cases and the relock check, run against the state machine of commit bec612c gave 178 cycles in 3 runs of each cold search case for N = 10 (means 59.1 to 59.4), all at the lock point 256.2 with pd raised after the fourth to sixth rising edge. Its fallback case gave 65 cycles at worst for N = 10, and for N = 8 the cold search cases gave 54 cycles and the fallback case 60, all within the budget. pd_mid_search and reset_during_pd take one cycle more than at that commit (56 and 57 cycles for N = 10, 55 for N = 8, at commit 9733731).

tb_lock runs for N = 10 and 8 only, because its slopes for the cases around D = T are chosen for those widths. At commit 9733731 its fallback_up, fallback_down and preload_in_pd_beyond_window cases took 100, 97 and 93 cycles for N = 10 and 88, 88 and 89 for N = 8 against the review's 80 cycles, 8 cycles more than at commit a6fb506 for the one more code of the relock. relock_window, whose lock point moves by 6.3 codes, took 58 and 57 cycles (41 for N = 8 at commit a6fb506, limit 200).

d_cosim
-------

``make`` builds the Verilated state machine for each width with ``ngspice -b vlnggen -- -GN=<n> rtl/lock_fsm.v`` in build/cosim/model_n10 and model_n8. The deck tests/cosim/lock_cosim.cir runs it in d_cosim against the same row made of B sources: a regulator (an RC from a B source of the code, off in reset and power-down), the row delay, the arbiter and the guard, and two flip-flops that hold the detector's decision from the falling edge. ngspice 45 hands the model its vector ports most significant bit first, in the order in which Verilator declares them (grouped by width, so code comes before locked for N = 8 and after it for N = 10). tests/cosim/cosim.py therefore writes the instance line from the model's own inputs.h and outputs.h. d_cosim shows the model's outputs somewhere between the clock edge and its next input event (the falling edge), depending on the time step. The deck takes the code into the regulator through flip-flops on the following rising edge, so the regulator sees every code exactly one period late, and it reads the code table a quarter period after the falling edge.

``tests/cosim/run.sh`` runs one stimulus a width (tests/cosim/stimulus_n10.txt and stimulus_n8.txt: cold lock, relock, a fallback, and a preload in power-down) in the deck and in Icarus (tests/cosim/tb_cosim.v, with the same one-period DAC delay and the deck's few picoseconds of event delay), and compares code and locked edge by edge. It also checks that the Icarus run does not change when the event delays move by 1 to 2 ps, so that the stimulus is not marginal, and that Icarus runs with the DAC delay set to half a period or to 1.25 periods do differ from the deck. A patched copy of the state machine (tests/faults/lock_fsm_last_vote.patch, whose arbiter vote follows only the last sample) is built and run in the deck, and its sequence must differ from the Icarus run. The comparison script has its own unit tests (tests/cosim/test_cosim.py).

Limitations
-----------

- The rejection of a noisy detector is statistical. tests/rtl/tb_noise.v, built with ``iverilog -g2005 -Ptb_noise.N=10 -Ptb_noise.MODE=5 -I tests/rtl -o tb_noise.vvp tests/rtl/tb_noise.v tests/rtl/row_model.v rtl/lock_fsm.v`` (N = 9 and 8, and MODE = 4 for outputs that change at random on every cycle) and run with ``vvp tb_noise.vvp +cycles=1000000``, counted no false lock with the state machine of commit 9733731 in one million cycles with MODE = 4 and in three million cycles with MODE = 5, for every width. With QUIET_TRIALS at 9 the same detector gave no false lock in three million cycles for N = 10, and one with the state machine of commit a6fb506.
- A release with a kept code restores calm, so a relock pair is judged by its own two firm trials only. No bench runs a noisy detector after a release.
- A lock across a code in the metastable band keeps that code, so the next relock starts from a code that is not firm and takes one or two more trials.
- An end code in the metastable band locks beside a single firm trial of its neighbour, where every other lock needs two. Only QUIET_TRIALS guards it against a noisy detector.
- The one more code that a relock checks when the kept code and its neighbour agree adds a settled trial (8 cycles) to every fallback and to every relock whose lock point has moved.
- A guard stuck low lets the state machine lock at D = 3T/2, where the arbiter turns as it does at T/2, if the row is longer than T at the code where the search ends. Only the guard prevents this.
- The release wait assumes VDDL returns with the regulator's time constant. A slower release, as the regulator's 16-cycle specification allows, needs a longer RELEASE_WAIT.
