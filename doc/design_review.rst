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
       channel area of 102 um^2.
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
     - w_t fitted per corner and carried in the model's Q.
     - not yet built (model, listed in ``signoff/pending``)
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
