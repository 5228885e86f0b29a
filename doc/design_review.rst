Design review findings
======================

This table keeps the findings against the mixer's plan, each with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet stands in ``signoff/pending`` under the row named in the last column, with the rule that the part must follow.

Second review of the plan
-------------------------

These cases came from a reading of the plan and the specification, without simulation. None of the parts they concern (calibration, the twotone, trim and cmfb benches) exists yet, so none has been simulated here either.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Only the conv deck calibrates, and twotone has no way to receive its code. A part could then pass the gain row at one code and the IIP3 row at another, although it holds one code at a time.
     - major
     - twotone runs with the code that conv chose for the same corner and sample, prints it, and fails when it differs.
     - pending row ``mixer:spec:iip3`` until the twotone bench exists
   * - 2
     - The calibration starts from the code predicted for the process corner, which a production test cannot know. Supply alone also gives the corner away in CI, since 1.08 V always comes with ss and 1.32 V with ff.
     - major
     - The start code is mapped from measured supply, temperature and supply current only, with one mapping for every process. ff at 1.08 V and ss at 1.32 V join the corners that use it.
     - pending rows ``mixer:spec:conversion_gain`` and ``study:corners``
   * - 3
     - The .ac runs (common-mode loop gain, tank resonance) linearise the mixer with the LO off, where the core current is a fraction of its LO-on mean. The bleeders may then be off and the RF pair's transconductance, and with it the network Q and the resonance, far from their working values.
     - major
     - Every .ac run first shifts the LO gate bias until the core current equals the LO-on mean at that corner and code. The common-mode loop is also checked with a current step in a transient with the LO applied.
     - pending rows ``mixer:spec:trim_cap_step``, ``mixer:spec:conversion_gain`` and ``proof:prediction``
   * - 4
     - DAC monotonicity and DNL are judged only at the corners, where the binary mirror legs match perfectly. With 8 percent sigma on a unit leg, the step from code 7 to 8 has a sigma of about 0.31 LSB.
     - major
     - The rows ``trim_dac_step_mc`` and ``trim_dac_dnl_mc`` over 30 mismatch samples stand in ``signoff/mixer.toml`` beside the locked rows.
     - those two rows, open in ``signoff/pending`` until the trim bench exists
   * - 5
     - Each corner is calibrated afresh, so no row tests a code that is held while temperature or supply moves, as it is in a real part.
     - major
     - Each process corner and sample is calibrated once at 27 C and 1.2 V, and the conv and twotone rows are measured at the extremes with that code held.
     - pending row ``mixer:spec:conversion_gain`` until the conv bench exists
