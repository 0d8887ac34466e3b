Design review
=============

Before any circuit was drawn, the plan was read against the specification by working concrete cases through it: headroom
and timing at the worst corner, the control's sequences, the power modes, and the CPU time of the
longest run. A second reading added five cases about the benches and the power modes. This table
keeps every fault that held, what we changed, and the test or run that covers it. "Exists" says
whether that test runs in CI today. Rows whose test does not exist yet are also in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - R1
     - A bare 16-cell bitline (about 12 fF) is discharged by 50 to 100 uA in tens of picoseconds,
       so the gates set T_SAE, every code passes, the spread is not averaged and a model on the
       bitline term misses the mean by about five times.
     - high
     - Long pass gates (L = 2 um) in the bitcell and the replica cell, and the same kit MIM on every
       bitline and sub-bitline, so C_BL/I_cell is near 4 ns and the bitline part of T_SAE is at
       least three times the gate part at code 6. Stage inverter and SAE driver are sized for
       matching.
     - replica bench prints ``bitline_share_pct`` under the project row ``bitline_share`` (75 % or
       more at code 6, every corner), the trim bench the split and spread rows and
       ``tsae_error_pct``, the model's error over the eight codes (``model_agreement``), on the
       drawn and extracted replica column
     - yes
   * - R2
     - With one select bus, an nfet read path passes a bitline at 1.4 V as about 0.8 V, and a pfet
       write path stops the bitline near 1 V, so the cell does not flip at sf_cold.
     - high
     - The column predecoder gives ``sel`` and ``sel_b``. A pfet pair on ``sel_b`` reads and an
       nfet pair on ``sel`` writes.
     - pattern bench, every mux position and both values, at every corner
     - yes
   * - R3
     - Latches that are transparent while clk is low let the next row's wordline pulse onto a
       bitline still low from the last write, and let the next din reach the write driver early.
     - high
     - Master-slave flip-flops on every address, data, cs and we input, held for the whole cycle.
     - pattern bench, with every input changing 0.3 ns after each rising edge
     - yes
   * - R4
     - A cold pass that first passes at code 0 gives 0 - 1 with no flag, and a pass that never
       passes can wrap and ship.
     - high
     - A die passes only when both passes found a code and the slower one is 1 or more. The step
       counter stops at 0.
     - logic bench cases (7 and 7 give 6, 1 and 4 give 0, 0 and 4 flag, no pass flags), trim
       bench flag at every corner
     - yes
   * - R5
     - A reset during the hot soak clears the cold result, and the hot pass is taken for both.
     - medium
     - The pass is an input, each pass reports its code with a valid bit, the final code needs
       both since the last reset, and cs is held low in reset.
     - logic bench reset test in every state, failing on any X
     - yes
   * - R6
     - A single reset pulse leaves a window for a clock edge against clamped wordlines, power-up
       with wake high has no reset, control latches can wake with wl_en set, and decayed
       sub-bitlines fire SAE at wake.
     - medium
     - A reset level from the always-on side whenever wake is low, released after the header,
       vddp and the clamps. The reset holds precharge on, wl_en and start low, and forces SAE low.
     - wake bench (vdd ramp with wake low, wake, first clock edge at t_wake), retention bench
       count of flipped cells
     - yes
   * - R7
     - A pfet_01v8 header large enough for the read current leaks 0.6 to 2.8 uA at 125 C, above the
       whole retention row.
     - medium
     - pfet_01v8_hvt header of 300 um, with an 80 mV drop budget.
     - retention bench prints the header's own current, and the read bench runs at ss_cold with
       the header in place
     - yes
   * - R8
     - The plan's run times add up to about 308 CPU minutes, and a 64-cycle pattern run may
       exceed the default 30-minute limit of one run.
     - medium
     - Every bench is timed at tt and its ``minutes`` set from that. The pattern run starts from
       ``uic`` (no operating point on 2,700 devices) and saves only the nodes it measures.
     - run times in the README, from the runs named there
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - S1
     - With the row decoder stuck at one row, words 0, 4, 8 and 12 share one physical word but all
       carry the same data, so every read is still correct and the bench scores 128 bits from a
       macro that stores four words. Two rows opening together or a stuck mux pass too.
     - high
     - After the checkerboard and after the inverse, the pattern bench compares all 256 storage
       nodes with the expected image (seeded start state plus the writes). Each cell that differs
       costs one correct bit.
     - pattern bench ``correct_bits``, and the project row ``pattern_image`` on ``image_errors``
     - yes
   * - S2
     - Read access is only simulated on the schematic. Parasitics of the drawn replica column can
       add nanoseconds that no bench sees.
     - high
     - The column is drawn, and every whole-macro bench simulates its extracted netlist, through
       the layout key of ``replica_column`` in ``signoff/arntrack.toml``. A missing GDS fails the
       run.
     - read bench ``access_ns`` at every corner (6.37 ns at ss_hot, still pending)
     - yes
   * - S3
     - The wake bench never writes data, sleeps and reads it back, so clamps that assert late or
       release early go unseen.
     - medium
     - The wake bench ramps vdd with wake low and wakes from the fully discharged periphery,
       reads two words of the power-up image, writes two words, reads one, sleeps for 5 us with
       clk high, wakes and reads both words at t_wake, and compares all 256 cells across each
       wake. A 1 um nfet discharges vddp in sleep, so every wake starts from the same state.
     - wake bench ``wake_errors``, project row ``wake_retention``
     - yes
   * - S4
     - The trim search accepts a final code whose read access misses 6 ns (code 0 after a first
       pass at code 1).
     - high
     - The search must flag any final code slower than the slowest code at which the read bench
       meets 6 ns, with both sides of that boundary in the logic bench.
     - logic bench, with final codes equal to and one below the access limit
     - yes
   * - S5
     - Waking with clk high lets the cs and we flip-flops come up as a write, and the control opens
       a random row when the reset releases.
     - medium
     - The reset clears both latches of the cs and we flip-flops, so an access needs a new rising
       edge.
     - wake bench, with clk high from the middle of sleep until after the reset releases and a
       write set up on the pins
     - yes

Review of the second plan
-------------------------

The second version of the plan (divided wordlines, the replica started through the data word's
own column select and wordline driver, a shorter stage handover) was read the same way, with the
first build's netlists and a few scratch decks of the kit's models. Four faults held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - R9
     - The first build's bench-defined bitline part counts each stage handover as bitline time.
       T_SAE fits 1.20 + 6.66/n ns at tt, so at code 6 only 44 % scales with 1/n while the bench
       prints 83 %, and a model that sums gate delays at sharp edges misses mean T_SAE by half.
     - high
     - T_SAE is judged by its fit a + b/n over the eight codes. The handover is a dynamic tripping
       pfet with a small input load, then a NAND and a buffer for the next wordline. The
       bitline share row keeps its definition, and its ``about`` says the handover is inside it.
     - replica bench prints T_SAE at the eight codes, a, b and the tracking share at every
       corner. The model takes each handover's delay from a ramp deck at the sub-bitline's slope,
       and the trim bench prints its error over the eight codes (``model_agreement``).
     - yes
   * - R10
     - The plan's energy budget recomputes to 2.8 to 3.3 pJ, since a local wordline and its copy,
       the column-select line and the SAE output stage each cost more than budgeted, and the
       replica sub-bitlines swing fully.
     - high
     - Stage 1's own wordline is the replica's wordline copy, and the read bench prints every line
       of the energy budget from the supply charge of its group.
     - read bench ``energy_*_pj`` figures and ``read_energy`` at tt
     - yes
   * - R11
     - A cut-off of a tripped stage comes too late to save charge, and the long pass gates' channel
       charge drives a floating sub-bitline to -0.26 to -0.39 V.
     - medium
     - The sub-bitlines swing fully and no stage is cut off.
     - replica bench ``rbl_min_v`` at every corner
     - yes
   * - R12
     - Data wordlines pass through the column-select AND but the replica start did not, so every
       data bitline integrates 0.2 ns less than the replica assumes and loses about 90 mV of split.
     - medium
     - The replica start passes through a copy of the column select and the local wordline driver,
       sized so that its wordline rises with the data wordline (third version).
     - trim bench split at every corner; ``tests/test_replica_copies.py`` keeps the copy's devices,
       connections and lengths equal to the data path's cells; the read bench's rows
       ``replica_wordline_lag`` and ``replica_wordline_lead`` hold the replica's wordline within
       0.05 ns of the data wordline
     - yes

Review of the third plan
------------------------

The third version of the plan (an energy-first periphery, and the first read after wake inside
the access budget) was read with the second build's netlists, a net-by-net energy ledger of one
read at tt and scratch decks of the replica column alone. Five faults held. The energy-first
periphery is built except the wordline end at the column selects, which was tried and reverted
(R15), and the block benches of the last levers (R16).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - R13
     - A tripping gate trips about 1 V below the supply, so a stage cut off at its own trip still
       lets its sub-bitline settle at 0.20 to 0.36 V, and both sub-bitlines cost about 0.57 pJ at tt
       rather than the 0.30 pJ budgeted.
     - high
     - Each sub-bitline is budgeted at its trip level plus its slope times the cut-off delay
       (about 0.55 pJ for both at tt), and the swing target is dropped.
     - replica bench prints each sub-bitline's level at its trip and its floor at codes 6 and 7 at
       every corner; read bench replica line
     - yes: the replica bench prints ``rbl1_trip_code6_v`` to ``rbl2_floor_code7_v``, and the
       project row ``replica_energy`` holds the replica line with the planted fault
       ``replica_no_cutoff``; the row is unmet, so it and its fault are in ``signoff/pending``
   * - R14
     - A stage-2 cut taken from its own trip lands on the SAE path and adds 0.09 ns to T_SAE at tt
       and 0.15 ns at ss_hot, while wlr2 still falls after SAE.
     - high
     - Stage 1 is cut on the start copy's spare input, and stage 2's wordline is ended from the
       control's saeb after SAE.
     - replica bench T_SAE and fit at ss_hot with the cut in place; wake bench T_SAE of the first
       read after wake against a steady read
     - partly: the read bench's row ``first_read_tsae`` holds the first read after wake within
       0.01 ns of a steady read at every corner, with the planted fault ``replica_no_clear``, and
       the wake bench prints ``tsae_first_ns`` and ``tsae_steady_ns``; the replica bench's T_SAE
       and fit at ss_hot include both cut-offs
   * - R15
     - Ending the data wordline within two gates of SAE puts SAE, or a copy of it, on all 64 local
       wordline NANDs, about 110 fF that switch every read to save at most 0.1 pJ.
     - high
     - The local wordlines end through the four column-select gates with saeb as a third input,
       and the replica's start copy gets the same input.
     - read bench precharge line and access at ss_hot, with the wordline's fall after SAE printed
     - partly: the read bench prints ``wordline_end_ns``; the third input was built and reverted,
       because the control's saeb line cost 0.08 pJ more than the bitlines saved
   * - R16
     - The energy lines sit below their own floors (pre and the stage gates, the SAE net, the
       scaled start copy, the data bitlines and the handover crossover), so the read comes to about
       3.0 pJ against 2.45 pJ budgeted.
     - high
     - Every line is budgeted at its floor (2.98 pJ in all), and the last 0.5 pJ is named as levers
       to try at block level, with read_energy left pending with its analysis if none closes it.
     - read bench per-line meters; a ledger of the built version; block benches of each lever
     - partly: the read bench prints each group's line, the project row ``sense_energy`` holds the
       sense amplifiers' line with the planted fault ``sense_amp_late_tail``, and the read-energy
       note holds the ledger; the levers' block benches are not built
   * - R17
     - The CPU budget does not close: the other rows take 107 CPU minutes before trim and faults,
       faults rerun at every corner take about 35, and the project's own loaded run took 328 CPU
       minutes against 217 idle.
     - medium
     - The first read after wake is measured in the read bench's own first read and in the wake
       bench, each fault sits on the shortest bench that its slip moves, the trim bench's search
       decks are lightened, and CI is timed once pinned to two cores.
     - README table of CPU minutes and peak memory per bench from a fresh-clone run, and one
       fresh-clone run pinned to two cores with its wall time
     - yes

Found on the built macro
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - exists
   * - R18
     - The offset bench lowered both bitlines 200 mV, unlike a read, and hid 15 to 20 mV of offset
       sigma.
     - high
     - Read-shaped offset bench. Latch nfets 1.2 um wide, input pair 0.5 um long.
     - offset bench, ``sa_offset``
     - yes
