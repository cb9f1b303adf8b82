Design review
=============

The plan was reviewed before design work by reading it against the specification
and the locked limits. Each finding below is a case that breaks the plan, the fix
that was taken into the architecture, and the testbench or run in this project
that covers it. A second reading of the plan added B1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An error in a cell's tuning current or rhigh pair reaches its conductance
       multiplied by V_c/V_ov (4 to 6 at the corners), so the DC gain spread of
       30 samples exceeded 0.3 dB.
     - dc_gain fails
     - Cells with the same terminal voltages share one gate node (m0 to m3), so
       V_c is common within a pair and cancels between the p and n pairs. Cell
       channel area of at least 100 um^2 (135 um^2 as built).
     - ``dc`` bench, row dc_gain, 30 samples
   * - R2
     - The injected tuning current returned through the channels, about 60 mV
       of DC across each cell, which turned cell mismatch into offset.
     - offset fails
     - Matched NMOS sinks in the DAC return 1.5 I_cell at x1p/x1n and
       0.5 I_cell at x2p/x2n.
     - row offset; the ``dc`` bench prints ``cell_dc_mv``
   * - R3
     - The model took Q from the capacitor ratio alone and missed the shift
       from the OTAs' finite unity-gain frequency.
     - model fails
     - W_T of each OTA read in place per corner (the imaginary part of the
       inverse gain at 300 kHz), and each integrator of the model built on
       an OTA of that unity-gain frequency. The model's corner frequency
       agrees with the transistors within 0.8% at every corner.
     - ``model`` bench, row model at five corners; fault ``dac_bit2_gate``
   * - R4
     - Three corners never reach the step limit (ff, -40 C) or the reach limit
       (ss, 125 C).
     - tune fails unseen
     - Five corners, step capped at 9.6 mV.
     - ``tune`` bench at five corners
   * - R5
     - An rppd-degenerated DAC output needs 0.63 V at ss, 125 C, where 0.42 V
       is free at 3.0 V.
     - thd and tune fail at ss_hot
     - Outputs and sinks degenerated in rhigh, V_dsat at most 0.15 V.
     - rows thd and tune at ss_hot; the ``tune`` bench prints
       ``compliance_mv``
   * - R6
     - With one R_u for pedestal and step, 1 mV of converter offset moved
       every step by 10 to 14%.
     - tune fails unseen
     - Unit current made at 32 times, at least 0.3 V across R_u, mirrored
       down.
     - ``tune`` rows; step spread under mismatch not yet recorded
       (``make tune-mismatch`` is listed in ``signoff/pending``)
   * - R7
     - With the tuning path dead the 2 Mohm rhigh paths carry the filter, the
       gain stays 1 and the rejection passes at a corner of 7.5 kHz.
     - function and startup pass a dead circuit
     - ``function`` prints rejection only when the 100 kHz gain is within
       1 dB of unity; ``startup`` waits for every gate node.
     - planted fault ``dead_pedestal``, caught by row function_tt
   * - R8
     - In a fully differential filter both copies lose their even orders, so
       the improvement rests on the mobility cubic of the plain cell.
     - thd_gain at risk
     - Measure both cells' cubic coefficients first, and split the cells in
       two if the ratio is under 3.2.
     - ``make cells`` (``benches/cell_compare.spice``); row thd_gain
   * - R9
     - Distortion shares were added as uncorrelated although all are mainly
       HD3.
     - thd_stretch fails
     - Allocation by amplitude, OTA HD3 at -80 dB or lower.
     - rows thd and thd_stretch; the ``thd`` bench prints HD2 and HD3
   * - R10
     - The rhigh gate noise modulated the DC cell current of R2.
     - noise stretch fails
     - Removed with the sinks of R2.
     - row noise
   * - B1
     - The bias block's converter and replica loops were never broken for
       stability. A loop with little margin at ff_hot would ring after the
       supply ramp and settle inside the start-up limit, and the AC, DC and
       THD testbenches start from a settled operating point.
     - nearly unstable bias, unseen
     - The ``stability`` bench breaks each bias loop in place at every corner,
       and the project row stability_bias holds the worst margin to 50 deg.
     - row stability_bias

Review of the built filter
--------------------------

The built netlists were read against the specification, each finding shown by a
short simulation. The rows below give the failing case, the fix taken into the
circuit, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The DC gain followed the input common mode at 0.020 dB/mV (tt, code 23,
       +0.35 dB at 0.98 V and -0.45 dB at 1.02 V). An input cell and the
       feedback cell on its gate node saw overdrives tilted by half of the
       input-to-output common-mode difference, and the ``dc`` testbench drove
       the inputs at exactly 1.0 V.
     - dc_gain fails in use, unseen
     - The OTAs and the bias block's replica take their common-mode reference
       from the input, sensed by two strings of sixteen 2 um by 85 um rhigh
       segments (``spice/cm_sense.spice``), so every cell's ends share one
       common mode. The vcm pin is gone. At tt the gain is -0.047 dB at both
       0.975 and 1.025 V.
     - ``dc_range`` testbench, row dc_gain_range, five corners with five
       samples each
   * - D2
     - Under mismatch THD failed at ff_cold on four of ten fixed seeds (worst
       -50.3 dB, HD2). A common-mode tone at the signal frequency on the
       outputs (1.2 to 1.4 mV), left by the mismatch of OTA2's common-mode
       sense strings (four 0.5 um wide segments per side), modulated the
       feedback cells' conductance through the body effect.
     - thd fails on about four parts in ten at ff_cold
     - The sense strings are sixteen 2 um wide segments per side, which cut
       the output tone to 0.5 mV or less (0.72 mV or less with the 10 and
       20 pF capacitors of D6). Over 30 samples at each corner
       (``make thd-mismatch``, commit c1c8c82) every sample is at -56.3 dB
       or lower. A second path remains: the cells' own mismatch turns the
       differential signal into a common-mode tone at the summing nodes x1
       (up to 2.9 mV), which the same body effect turns into HD2. It is listed in ``doc/failures.md``
       and measured by ``make thd-mismatch``.
     - row thd_mismatch (ten samples at ff_cold); the ``thd`` testbench
       prints ocm_mv and x1cm_mv; ``make thd-mismatch``
   * - D3
     - The pedestal amplifier's ``XMpa2`` sat in triode at ss_hot (V_ds
       0.146 V against V_dsat 0.154 V), so ``p_top`` settled 6.5 mV from
       ``rep_g``.
     - tuning margin
     - The bodies of the pedestal converter ``XMp`` and its copy ``XMp2`` sit
       on their sources, which lifts ``p_gate`` by 0.2 V. ``XMpa2`` then kept
       at least 227 mV at every corner. Row bias_saturation, whose least
       margin takes in ``XMpa2``, reads at least 94.7 mV (ss_cold, at
       ``XMsn2``) in ``.ci/run`` of commit c1c8c82.
     - the ``tune`` testbench prints bias_margin_mv; row bias_saturation
   * - D4
     - Every leaf schematic was typed from SPICE by a general writer that
       placed each device on a grid with a label on each pin, which nobody
       could read as a circuit.
     - views
     - ``cells/ota.sch`` and ``cells/bias.sch`` are drawn and are the source.
       ``cells/rarray.py`` and ``cells/tune_dac.py`` type out the regular
       cells as rows of wired units. The general writer is removed.
     - netgen on each cell's netlist before and after (circuits match, apart
       from the D3 bodies); the tt figures of ``tune`` and ``function``
       unchanged; ``[[rebuilt]]`` in ``signoff/orrery_tune.toml``
   * - D5
     - The gate-node pole quoted in the documents came from decks that were
       not kept.
     - traceability
     - The array's own testbench prints it on the extracted layout.
     - the ``ratio`` testbench in ``signoff/rarray.toml`` (pole_khz)
   * - D6
     - The stretch row noise read 65.3 uVrms at ss_hot and 66.7 uVrms at
       ff_hot with C1 = 7.5 pF, C2 = 15 pF and 6.8 um cells. A ``.noise`` run
       at ff_hot, code 24, gave the cell channels about 65% of the noise
       power, OTA1's input pair 14% and the DAC's sinks 10%.
     - stretch goal
     - C1 = 10 pF and C2 = 20 pF per side, and each cell's transistors 9 um
       wide, so the conductance keeps its ratio to the capacitance and every
       corner keeps its code. The array is drawn again at the new width.
     - row noise at five corners (58.3 uVrms at ss_hot and 59.3 uVrms at
       ff_hot in ``.ci/run`` of commit c1c8c82); the ``ratio`` testbench of
       ``signoff/rarray.toml`` for the array and its gate-node pole
   * - D7
     - Row noise stops at 281.8 kHz, and to 300 kHz the stretch goal is
       missed at ff_hot. A held code does not follow temperature.
     - documents
     - The datasheet gives the band, the misses and when to search again.
     - ``signoff/pending`` (noise_band)
   * - E1
     - With the inputs undriven until a driver connected at 40 us, the input
       common mode ran to 3.21 V and the outputs to 2.33 V at tt. ``cm_sense``
       copies the floating inputs to ``vci``, and the cells carry that level
       back to the inputs.
     - start-up fails in use
     - An rhigh divider of about 100 kohm Thevenin holds each input near
       0.3 vdd. A pull of ``vci`` alone leaves the loop a gain near 1 (see
       ``doc/failures.md``).
     - ``startup_undriven`` testbench, rows startup_undriven and
       undriven_level at five corners; dc_gain_range
   * - E2
     - Two tones at 1.00 and 1.98 MHz, 0.5 Vppd each, leave a 20 kHz product
       at -53.4 dB against 1.0 Vppd, because the gate nodes cannot follow
       above their pole.
     - out-of-band linearity
     - Not built yet. It stands in ``signoff/pending`` as intermodulation.
     - none yet
   * - E3
     - Supply ripple was suspected to modulate V_c and leave sidebands.
       Measured at -91.9 and -84.0 dBc for 30 mVpp at 1 MHz on vdd.
     - not a fault
     - None.
     - none needed
   * - S1
     - Locking on the 90-degree point misses the -3 dB point by 3.1 to 5.8%,
       because of the OTAs' lag and the cells' capacitance.
     - search misses 3.5%
     - The search compares the gain at 300 kHz with the DC gain: a 300 kHz
       three-level tone and a 75 kHz square tone in the ratio 9 to 7.
     - rows autotune_error and autotune_time at five corners
   * - S2
     - Offsets of the filter and the comparator moved the decision by up to
       1.4%.
     - search misses 3.5%
     - Each decision is the difference of two samples of one auto-zeroed
       comparator, so both offsets cancel.
     - row autotune_error; the ``compar`` testbench prints the residual
       offset
   * - S3
     - Shifter skew between the tone and sampling edges moves the decision.
     - search error by corner
     - Matched up-shifters for every control; the whole-circuit testbench
       prints skew_ns.
     - ``autotune`` testbench (skew_ns), ``shift`` testbench
   * - S4
     - No row judged the whole-circuit search, so swapped comparator inputs
       passed every row.
     - a broken search passes CI
     - Rows on the whole-circuit search, the logic testbench judged by the
       model's -3 dB error, and a planted fault that swaps the comparator's
       inputs.
     - rows autotune_error, autotune_time, search_decisions and
       logic_bench; fault comparator_swap on search_decisions
   * - S5
     - The whole-circuit search may cost several times a ``thd`` run.
     - CI over its aim
     - The search transient stops at done, and the comparator fault is aimed
       at the short ``decision`` testbench. The mismatch samples are in
       ``make autotune-mismatch``.
     - the time that ``.ci/run`` prints
   * - C1
     - Far above 300 kHz a decision on one sampling edge reverses, so a fast
       die's first trial at code 32 ended the search on code 63.
     - search fails on fast dies
     - The first two decisions also compare at the edge two clocks earlier
       and call the corner high if either comparison does.
     - the logic testbench at ff_cold with the pedestal moved -3, +3 and +7
       steps (row logic_bench); the planted bug logic_early_polarity
   * - C2
     - A majority of three on every decision took 373 us.
     - search time
     - One comparison for every decision, with no settling period. A
       majority of three gains nothing against the comparator's kT/C noise
       (about 0.1 mV on 0.4 pF), since 1% of frequency moves the decided
       difference by 1 to 3 mV.
     - rows autotune_time and logic_bench (done within 120 us in the model)
   * - C3
     - The outputs swing beyond the characterised 1.0 Vppd at the lowest code
       the search visits.
     - swing
     - Not fixed. The testbench prints the largest swing of the low-pass and
       band-pass outputs, and the datasheet states it.
     - ``autotune`` testbench (lowpass_v, bandpass_v)
   * - C4
     - The low tone is still 0.5% off its plateau at the crest sample, which
       pulls every decision low.
     - small systematic error
     - The current ratio is 7 to 9 (0.7778), the nearest ratio of small
       counts to the 0.7787 that takes this in.
     - row autotune_error
   * - F4
     - The sign-off took 4969 s and then 7437 s against its aim of 30 minutes.
       Every operating point went straight to source stepping or to the
       transient fallback, which is no evidence of the right point, and the
       nearest-code search ran nine AC passes for seven codes, each after a
       reset.
     - CI over its limit
     - Newton, gmin stepping and source stepping in ngspice's order, with the
       fallback counted in every testbench. The NaN at the first iteration came
       from the reference pin iref, which no nodeset started. Every testbench
       on the fixture now starts Newton from the corner's nodesets, fitted on
       the code bits and followed by a reset at each code, and the code's
       level shifters hold no state (``shift_code``). The search simulates
       each code once in four or five passes. Every decision of the logic
       takes one comparison, so the longest search takes nine.
     - row op_fallbacks (``dc``, 30 samples at five corners); the core-time
       table in ``doc/runs.md`` and the time that ``.ci/run`` prints
