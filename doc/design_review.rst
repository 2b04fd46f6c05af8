.. ---------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan and their fixes
.. ---------------------------------------------------------------------------

Design review
=============

The plan was checked for faults before design work started. Each finding below came
with a failing case worked through the plan, and the plan carries its fix.
No limit of the specification was eased. The last column names the run that
covers the finding in this project.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, vddl 1.08 V. An hv NMOS clamp with its gate at vddl stops
       conducting near 0.2 V while the lv inverter trips near 0.55 V, so no
       comparator edge arrives inside a ramp and every code reads 0 or 1023.
     - high
     - The second stage's output node lives in the vddl domain. The hv NMOS
       common-source device pulls down through an hv NMOS cascode with its
       gate at vddl, and an lv PMOS current-source load on vddl pulls the
       inverter input fully high.
     - comp_offset (both output edges timed), comp_delay at every corner,
       adc_inl and adc_startup at ss_cold.
   * - R2
     - adc_test at tt. With test_bus on the comparator for the whole
       sequence, auto-zero stores the test level as the reset level and
       every test code reads about 0.
     - high
     - In test mode the input multiplexer holds col_in through PRAMP and
       switches to test_bus at the start of RET1, break-before-make, with
       its own selects and level shifters.
     - adc_test with DC test-bus levels at two INL levels, and the logic
       testbench case on the multiplexer sequence.
   * - R3
     - buf_loop at 12 pF, ff_cold. A square-law SRE branch has a
       transconductance near balance larger than the input pair's, so the
       loop bandwidth reaches the output pole and the phase margin falls to
       30 to 48 degrees.
     - high
     - The compensation is sized for gm1 + gm_SRE at ff_cold, or the SRE
       branch is given a dead band holding gm_SRE at 0.2 gm1 or less.
       buf_loop runs with the SRE branch biased.
     - buf_loop at 1 pF and 12 pF at every corner, and the recorded run
       without the SRE branch (make buf-loop-nosre).
   * - R4
     - V0 made by a bias current through rppd is either slow (about 170 ns
       time constant, 10 mV left at 300 ns) or noisy (about 0.2 LSB of row
       noise after CDS).
     - high
     - v0 is driven by a source follower of 5 kOhm or less whose gate
       reference is RC-filtered.
     - buf_settle with the integrator driving the buffer, and adc_noise
       with the V0 path printed as its own contributor.
   * - R5
     - One conversion per level overruns the CI time of 30 minutes.
     - medium
     - adc_inl, adc_cds and the model's transistor run place one comparator
       per level on the shared ramp and finish in one conversion.
     - The CPU time of each bench and the CI wall time, recorded in the
       datasheet.
   * - R6
     - ss_hot. A preamp with a 9 ns decision time gives 0.44 LSB of noise
       after CDS, before the ramp path is added.
     - medium
     - The preamp output is band-limited to a decision time of 30 to
       40 ns, and the noise is budgeted by contributor.
     - adc_noise printing each contributor, comp_delay.
   * - R7
     - A reset trip in the last counts of PRAMP with two counts of
       synchroniser latency clips N_rst at 256 and reads 2 LSB high.
     - low
     - Each ramp's count window opens and closes one synchroniser latency
       after the ramp itself.
     - The logic testbench cases that trip in the last counts of each ramp.
   * - R8
     - vdd up with vddl still at 0. Both level-shifter outputs rise and
       join col_in, test_bus, the ramp and test_out while the supplies ramp.
     - low
     - Every level shifter powers up with its switches open, and the
       multiplexer selects are break-before-make.
     - adc_startup printing the peak current between col_in and test_bus.
   * - S1
     - adc_inl takes INL from trip times and only prints the integer codes,
       so a comparator edge that bounces and stops the counter late gives
       a wrong code while the INL row passes.
     - medium
     - adc_inl prints the largest distance between each column's integer
       code and its fractional code, and the project's own row holds it
       to 1 LSB.
     - adc_inl, row code_agreement of the project's configuration.
