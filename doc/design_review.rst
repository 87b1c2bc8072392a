Design review
=============

The plan was reviewed against the specification and the PDK's model files before any design work, and again after the first transistor-level runs. Each finding below was worked from a concrete failing case. The table keeps the case, its severity, the fix and the run that covers it. Figures in the last column name the bench that produces them.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The input inverter at 4 um2 per device has 100 to 120 fF at ``xp`` once the Miller term of its overlap capacitance is counted, twice the first estimate. At R = 3 MOhm tau_x reaches 0.31 us and A0 at slow_cold falls to about 30 dB.
     - serious
     - C_in budgeted at about 100 fF, input devices at minimum overlap width (0.4 um nMOS, 1 um pMOS), R set to 2.5 MOhm, PM aimed at 63 to 66 deg. Measured: C_in 120 fF, R 2.74 MOhm and tau_x 0.28 us at tt.
     - ``node`` bench (``tau_x_us``, ``c_in_ff``), ``follow`` (``loop_gain_db``) at every corner
   * - DR2
     - The budget asked for A0 of 35 dB and tau_x of 0.2 us at the same time, which needs R both above and below 2.9 MOhm. A GBW floor of 40 kHz at slow_cold leaves A0 at 22 to 28 dB.
     - serious
     - tau_x is derived from R and C_in. GBW has a floor of 35 / (2 pi C_L R) at each corner and a typical target of 150 to 250 kHz.
     - the transistor tones of the ``model`` bench and ``follow`` (``loop_gain_db``) at every corner
   * - DR3
     - Gm taken from the peak-to-peak of a triangle at ``xp`` overestimates GBW by 58 %, because the lag-dominated limit cycle gives a rounded wave whose slope at V_T is 1.5 to 1.65 times the triangle's.
     - serious
     - Gm = I_drive / (2 V_eff) with V_eff = s_x T / 2. Gm is measured on the CM-loop block with ``out`` held and DC steps of vD.
     - ``cm_loop`` bench (``gm_us``, ``v_eff_mv``, ``slope_v_per_us``), and the ``model`` bench, which takes Gm from the drawn buffer and judges ``model_gbw_agreement`` (1.2 to 1.8 % in CI)
   * - DR4
     - At VDD/2 + 250 mV and 1.08 V the pull-up keeps 0.75 to 0.8 of its mid-scale current, so the follow error at exactly 30 dB is 10.4 to 11 mV.
     - serious
     - The function rows allow 20 mV. I x Rs is kept under 50 mV. The drive of each unit is measured at five output levels. The long-channel drivers keep only 0.69 to 0.77 of their mid-scale current, so the rows ``pull_up_full_scale`` and ``pull_down_full_scale`` are open, while the follow error is 7.2 mV at worst on the extracted layout.
     - ``follow`` (``error_mv``, ``a0_full_db``), ``model`` bench on the drawn buffer (``i_up_ratio_high``, ``i_dn_ratio_low``)
   * - DR5
     - Taking ``pb`` one stage before ``p`` shortens one pulse per crossing by a gate delay and opens a dead zone. The two-level method then reads 28.2 dB at slow_cold for a true 31 dB with w = 2 mV.
     - serious
     - The complement is taken from the stage before, where edges are sharp (a gate delay of tens of ps against a limit cycle of about 1 us). The dead zone is measured and must stay under 0.3 mV at slow_cold. The first cut measured 0.41 mV there. After the chain and decoder were resized it measures 0.10 mV at slow_cold on the drawn buffer.
     - ``model`` bench on the drawn buffer (``dead_zone_mv``), ``follow`` (``loop_gain_db``)
   * - DR6
     - A fixed source amplitude gives vD of about 5 mV below the crossing, where a dead zone's describing function reads GBW 21 % low and PM 6 deg high.
     - serious
     - Each source amplitude is scaled from a first pass to \|vD\| of about 15 mV, the points are taken at 0.7, 1 and 1.4 times the crossing, and the crossing is repeated at half amplitude. The bench fails when the two GBW values differ by more than 5 %.
     - the transistor tones of the ``model`` bench (``gbw_amplitude_spread_pct``, which fails the bench over 5 %), and the model driven at the transistors' \|vD\|
   * - DR7
     - GBW x t_eff follows I_drive C_cmp / (2 pi C_L I_cm). Drivers of different construction move this ratio when the resistor and MOS corners move apart, and MIM at wcs alone costs 2.7 deg.
     - minor
     - Both drivers are built from one ``gf_tristate`` unit with one degeneration resistor, and the ratio is set by unit count (two and one).
     - ``phase_margin`` at every corner
   * - DR8
     - A minimum-size second inverter adds 2.3 mV of offset sigma through a first-stage gain of 20.
     - minor
     - The second inverter (``gf_inv2``) has 0.5 um2 and 1 um2 of gate, and the first stage's gain is about 100.
     - ``offset_sigma`` (30 samples)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The converter disconnects its 20 pF sampling capacitor at every conversion. With nothing else on ``out`` the crossing frequency rises about 40 times and the margin is lost during every hold, while every bench keeps the 20 pF connected.
     - serious
     - C_out of about 38 pF (four cap_cmim units) is part of the output stage, and I_drive was raised from four to six units, so the margin holds with and without the load.
     - ``loop_unloaded`` (``phase_margin_deg``) at every corner, project row ``phase_margin_unloaded``
   * - R2
     - Ripple is held only at VDD/2, where the network draws almost no current from ``out``. At VDD/2 +- 250 mV the network draws about 100 nA, the crossings split the period unevenly, and ``out`` droops between pulses by more than 3 mV.
     - serious
     - The ripple bench also measures both full-scale levels, held to 3 mV in the project row ``ripple_full_scale``. C_out divides the droop.
     - ``follow`` (``ripple_full_scale_mvpp``) at every corner
   * - R3
     - The rows that the specification gives on extracted transistors are judged on the schematic in a configuration of kind models. 30 fF of layout capacitance at ``xp`` beyond the estimate would cost about 0.8 dB of A0 with every check still passing.
     - serious
     - ``gf_buffer`` is drawn, DRC and LVS clean in a configuration of kind analog, and the models configuration simulates its extracted netlist in every follower bench, command benches included.
     - every follower row on the extracted netlist, ``signoff/gf_buffer.toml``

Review of the first cut
-----------------------

The first cut was read and run as a new user would: netlists, cells, benches, post scripts, tests, the fault patch, the pending list, the Makefile and README, a clean-clone CI run, the 30 offset samples and the follow waveforms at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - ``make`` netlists the cells and stops, because the first rule of an included makefile (``cells``) becomes the default goal. The README says that ``make`` runs the follow bench.
     - serious
     - ``.DEFAULT_GOAL := all`` in the Makefile.
     - ``make`` on a fresh clone
   * - FC2
     - ``make test`` on a fresh machine stops at "No module named pytest", because only ``.ci/run`` built the venv.
     - serious
     - ``make test`` builds ``build/venv`` with the test extras when it is missing, and ``.ci/run`` only installs the apt packages and calls ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - FC3
     - Offset sigma 3.66 mV against 4 mV from 30 samples. The 95 % upper bound of sigma from 30 samples is about 4.7 mV.
     - serious
     - Runs with mismatch on one group of devices at a time put 3.12 mV on the gf_inv_in pair and under 0.3 mV on everything after it. Each input device is now two fingers (nMOS 2 x 0.5/10, pMOS 2 x 1.25/4), drawn ABBA with dummies.
     - ``offset_sigma`` (30 samples, extracted), ``make mismatch`` (300 samples)
   * - FC4
     - Full-scale ripple 2.82 mV against 3 mV at fast_hot. ``out`` droops under the network's load between the pulses of a limit cycle, and the gate charge of six long-channel drivers kicks it at every pulse. Layout capacitance cannot be counted on to reduce it.
     - serious
     - The driver unit carries twice the current with half the channel length, the output stage has two units and the CM extractor one, so the driver gate area falls from 34 um2 to 5.6 um2. C_cmp of 2 pF sets Gm for the margin with the load disconnected.
     - ``ripple_full_scale`` at every corner, extracted
   * - FC5
     - Four budget rows pending with no attempt: chain delay, dead zone and the two full-scale drive ratios.
     - minor
     - t_d and the dead zone are met by a smaller second inverter and 4 um series pMOS in gf_nor2. The drive ratios stay at 0.69 to 0.77, because a rail-driven gate keeps the driver in triode over the whole output range. Three attempts are recorded in the design notes, and the rows stay on the pending list.
     - ``delay``, ``cm_loop`` and ``drive`` benches
   * - FC6
     - C_out takes 25,600 um2 of MIM, more than the rest of the buffer.
     - minor
     - C_out is 28.8 pF in four units of 4,800 um2 (under the 5,625 um2 limit of one plate), drawn over the circuit with its Metal5 plate on ``vss``. The whole block is about 22,000 um2.
     - ``ripple_full_scale`` and ``phase_margin_unloaded`` at every corner, LVS of ``gf_buffer``

Review of the release candidate
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RC1
     - At ss, 1.08 V, 70 C with rhigh and MIM at bcs the extracted follower gave 29.83 dB of two-level loop gain and 3.715 mV of full-scale ripple, because R falls to about 0.68 of typical.
     - serious
     - Three output units, two CM units, C_cmp 3.75 pF, C_out 38.4 pF in five plates and an input pair of 7 um2 a device type (design notes, Design point for the crossings). ``make crossings`` gives 31.98 dB and 2.02 mV there.
     - ``dc_loop_gain``, ``ripple`` and ``ripple_full_scale`` at ``ss_hot_res_bcs`` in ``signoff/crossings_ci.toml``, ``make crossings``
   * - RC2
     - The binding crossings ran only outside CI, so a change that lost them would land unseen.
     - serious
     - ``signoff/crossings_ci.toml`` runs ``follow`` and ``loop_unloaded`` on the extracted buffer at the two crossings that bind, with the specification's limits.
     - ``signoff run signoff/crossings_ci.toml`` in ``make test``
   * - RC3
     - ``loop_unloaded`` at ff, 1.32 V, 0 C with rhigh and MIM at wcs gave 58.69 deg against 60, a crossing that the table left out. The converter disconnects its load at every conversion.
     - serious
     - The smaller input pair cuts C_in and so tau_x where R is highest, and the larger C_out lowers the unloaded crossing. ``make crossings`` gives 64.59 deg there.
     - ``phase_margin_unloaded`` at ``ff_cold_res_wcs`` in ``signoff/crossings_ci.toml``, ``loop_unloaded`` in ``make crossings``
   * - RC4
     - A clean-clone ``.ci/run`` took 1,097 s in its spec phase and 1,144 s in its faults phase, about 156 CPU-minutes, over 25 minutes of wall time and over 90 CPU-minutes.
     - serious
     - The tones after the first pass of each loop measurement play back to back in one transient, and the model bench's drive run waits 6 us instead of 20 us. The model bench cannot be split, because the locked rows ``thd`` and ``model_gbw_agreement`` both name the ``model`` bench.
     - wall and CPU time printed by ``make test``, ``make run-times``
   * - RC5
     - Five duplications found at the last reading (``supply`` and ``line_fit`` in the model bench, the CM-loop staircase and crossing slope, the deck assembly of the runner, an empty branch in the layout script, a redundant test in ``thd_percent``) were never applied.
     - minor
     - Applied. The layout script's GDS is unchanged in a layer-by-layer XOR, the generated staircase and runner decks are unchanged as text.
     - ``make pytest``, ``make kit-rules``
   * - RC6
     - The drive-ratio rows had three recorded attempts each and still read as plain misses.
     - minor
     - Each row holds its three attempts in ``out_of_reach`` and stays on the pending list.
     - ``pull_up_full_scale``, ``pull_down_full_scale``
   * - RC7
     - ``chain_delay`` ran on the hand-written levels only, with estimated wire loads.
     - serious
     - The ``delay`` bench runs the extracted buffer with ``cmp`` held by a source at the drawn chain's own trip point, up to the labelled pull-up gate. It reads 115.1 ns at slow_cold against 100 ns, because the drawn wiring on ``s1`` and ``s2`` is about four times the estimate. The row stays pending.
     - ``chain_delay`` at every corner

Review of the release candidate's second reading
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RR1
     - The CI log printed both drive-ratio rows as errors, because ``out_of_reach`` listed sentences where ``signoff`` reads the paths of attempt records.
     - serious
     - Each attempt is a record in ``doc/attempts/`` (what changed, the run and corner, the figure, why it falls short), and the rows list the three paths.
     - ``pull_up_full_scale``, ``pull_down_full_scale`` in ``signoff run signoff/follower.toml``
   * - RR2
     - The faults phase took 1,315 s of a 2,714 s CI run, because ``pull_down_length`` reran the whole ``model`` bench with its transistor tones at three corners, 22 minutes at fast_hot alone.
     - serious
     - The ``model_fit`` bench stops after the fit and the model's THD, and the row ``thd_typical`` judges it at tt. Both model faults fail on that row. The pull-down slip reads 3.257 % there in 2.5 minutes (design notes, Faults phase held up by the model tones).
     - ``thd_typical`` and the faults ``pull_down_length`` and ``degeneration_10x``
   * - RR3
     - With the degeneration resistors at 85 um the layout script pushed the decoder and logic rows into the network's exits and shorted ``vdd`` to ``vss``, so the fault tested the script.
     - serious
     - The script refills the tri-state rows with more units per row until they fit under the decoder row, and stops with an error that names the heights when one row cannot fit. The unfaulted GDS is unchanged in a layer-by-layer XOR, and the faulted buffer passes DRC and LVS.
     - the fault ``degeneration_10x`` (a listed miss, thd 0.1008 % at tt), ``make kit-rules``
   * - RR4
     - ``make run-times`` stopped on the faults phase, where most of the wall time went.
     - minor
     - The faults phase is timed fault by fault, with each fault's build as its own line.
     - ``tests/test_run_times.py``
   * - RR5
     - ``.ci/run`` took 45 minutes and 152 CPU-minutes against 30 minutes and 120 CPU-minutes.
     - serious
     - The three ``signoff run`` calls go side by side with a log each, and the windows of ``offset``, ``startup``, ``follow``, ``dc_gain`` and ``ripple`` are cut to what start-up and settling need, each moving its figure by at most 0.9 % (design notes, Bench windows after the start-up figures). The clean-clone run of 9618614 took 1,715 s and 152 CPU-minutes, so the wall time is met and the CPU time stays open on the pending list (design notes, CI time after the faults and windows).
     - wall and CPU time printed by ``make test``, ``make run-times``
   * - RR6
     - ``chain_delay`` read 115.1 ns at slow_cold against 100 ns on the extracted buffer, with no attempt recorded.
     - serious
     - The logic row is drawn at the common 0.8 um track pitch, which shortens every drop to ``s1`` and ``s2``, and gf_inv2 is 0.15/0.3 for both devices, the same W/L with a quarter of the gate load. The delay bench gives 54.95, 93.35 and 28.33 ns at tt, slow_cold and fast_hot, and the slack of 6.6 ns at slow_cold bounds the code-0 delay of the trim (design notes, Chain delay attempts).
     - ``chain_delay`` at every corner, with the records in ``doc/attempts``

Review of the offset calibration plan
-------------------------------------

The plan of the pulse-width calibration was read against the extracted design point before the first cut was built. Each finding stands in the plan with its fix. The last column names the run of the first cut that covers it, or the pending item that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - A delay on the rising edge of ``p`` alone leaves a pull-down of d/2 at one crossing and a pull-up of d/2 at the other. A 12 mV trim at tt (d = 114 ns) gives 3.4 mV of ripple at VDD/2 and 4.8 mV at full scale.
     - serious
     - A positive code delays the rising edge of ``p`` and the falling edge of ``n`` by d/2 each, a negative code the other two, so both pulses vanish together. One delay line a chain gives the signal and its complement from its last two inverters, so each complement moves with its signal, and both starved stages of a line carry the same load at code 0.
     - ``ripple_trim_ends`` and ``ripple_full_scale_trim_ends`` (bench ``ripple_trim`` on gf_follower, code -63 and +63 loaded through ``trim_load``) at every corner in ``make calibration-rows``, outside CI
   * - CR2
     - With ``inn`` on ``inp`` during a decision, the ``inn`` leg no longer loads ``out``, so the search nulls the open OTA and leaves every part at -(inp - V_T)/(R Gm) plus the source drop, -0.53 mV at tt.
     - serious
     - A copy of one network leg is switched from ``out`` to ``cmp`` during decisions, and the sense inverter is a copy of gf_inv_in, so ``out`` rests at V_T. At VDD/2 a full copy put the decision's null within 0.02 mV of the closed-loop offset, against 0.21 mV without it (design notes, Null point at full scale, which also records the 1 mV left at the full-scale levels). The copy is four fifths of the leg, so that the search also leaves ``out`` above ``inp`` by the source's drop where Gm is 25 uS (design notes, Source drop in the search).
     - ``cal_residual_decision`` (bench ``decision``, one decision from a loaded code on the extracted follower) at every corner in ``make calibration-rows``, outside CI; ``cal_residual`` of ``make calibration`` (bench ``calibrate``, three samples at tt): -0.065, -0.097 and +0.026 mV on eb4ac3b
   * - CR3
     - A calibration at power-up keeps ``out`` at the sense trip point or integrating for 0.27 to 0.53 ms, against the 200 us start-up row.
     - serious
     - The asynchronous ``rst_n`` leaves the loop closed with the code at 0, or at ``trim_in`` when ``trim_load`` is high. A calibration starts only on a rise of ``cal`` seen after reset, and every follower bench runs gf_follower with ``cal`` low.
     - ``startup`` at every corner; ``cal_reset`` (bench ``cal_logic``, Icarus) and its planted fault ``gf_cal_code_sync_reset``
   * - CR4
     - A binary search truncates, leaving up to one LSB of residual with the offset's sign.
     - serious
     - Each magnitude decision applies the trial code less half an LSB through the half-size capacitor on the edges of the other sign, so the search rounds to the nearest code.
     - ``cal_sequence`` (bench ``cal_logic``, rounding checked over 15 offsets of a full search and 9 refreshes from a loaded code); ``cal_residual_decision`` at every corner in ``make calibration-rows``; the model's calibration bench at every corner is pending (``cal_model_trim``)
   * - CR5
     - The whole calibration on transistors needs about 430 us of transient, over 4 minutes on one core.
     - minor
     - One decision from a loaded code runs at every corner, through a refresh mode of gf_cal (``trim_load`` high at the request), in ``make calibration-rows``. The whole sequence on transistors at tt, on three samples, is ``make calibration``. Both are outside CI. The model's calibration at every corner and the mismatch run of the calibrated follower are pending.
     - ``cal_residual_decision`` and ``cal_time_corners`` at every corner (``make calibration-rows``); ``cal_residual`` and ``cal_time`` of ``make calibration``; pending ``cal_model_trim`` and ``cal_mismatch``

Review of the CI time and the model calibration
-----------------------------------------------

After the calibration's first cut CI ran past its two hours. The plan was changed and read again against the lock and the benches, and nothing was simulated for the review. CM1 and CM4 concern the model's calibration bench, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CM1
     - A search with the half step H leaves up to max(H, S - H) for a measured code step S, and the trim bench read its steps about one closed-loop time constant after each change.
     - serious
     - Every trim window starts five time constants after its change, and the model's calibration bench places offsets just below and above each decision threshold.
     - not built: pending ``cal_model_trim``
   * - CM2
     - One follower transient that also carries the code-end windows runs about 370 us, past signoff's time for one run at fast_hot.
     - serious
     - ``follow`` keeps the code-0 windows (192 us with the start-up), and ``ripple_trim`` is a deck of its own with the code loaded at reset, now in ``make calibration-rows``.
     - run times in the design notes (One follower transient, and CI within the hour)
   * - CM3
     - A bound on wall time alone lets through a run that a 2-core machine would take past two hours.
     - serious
     - The budget is 30 minutes and 150 CPU-minutes. The clean-clone run of a75a570 took 37 minutes and 231 CPU-minutes, so the item stays open.
     - wall and CPU time printed by ``make test``; pending ``ci:cpu_minutes``
   * - CM4
     - With the whole calibration out of CI, gf_cal's refresh from a loaded code was the only transistor decision left in CI, and it cannot start a full search.
     - minor
     - The trim transfer and one decision at every corner run in ``make calibration-rows``, the whole search at tt in ``make calibration``, both outside CI. The model's calibration with the transistor front end is pending.
     - ``make calibration-rows``, ``make calibration``; pending ``cal_model_trim`` and ``ci:calibration_rows``
   * - DS1
     - The datasheet and README described the buffer before the trim delays: no trim pins, 8.19 uW, and 6.6 ns of chain-delay slack that the trim had taken.
     - minor
     - Both give the figures of the clean-clone run of a75a570 and name the run of every other figure.
     - ``doc/datasheet.md``, ``README.md``
