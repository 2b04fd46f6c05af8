.. ---------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan and their fixes
.. ---------------------------------------------------------------------------

Design review
=============

The plan was checked for faults before design work started (R1 to R8), the
first landed circuit was run outside the sign-off at crossed corners and
with other stimuli (R9 to R12), and the plan for the drawn core and the
model was checked again (R13 to R17). Each finding below came with a
failing case, and the plan carries its fix. No limit of the specification
was eased. The last column names the run that covers the finding in this
project.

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
       without the SRE branch (make buf-nosre).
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
   * - R9
     - tt, five adc_inl levels, test_mode raised during DRAMP. test_en
       followed test_mode at the next clock, so 2 pF on test_out was shared
       onto the ramp bus mid-ramp and the 0.46 V column read 467 against 473.
     - high
     - test_en is latched with start, as the multiplexer's test state is,
       and changes only at the start of RST0.
     - Logic testbench cases that raise and drop test_mode inside every
       phase (make logic-smoke), and adc_mode at tt, row mode_change of the
       project's configuration.
   * - R10
     - adc_noise at three corners. The comparator's operating point came
       from ngspice's transient fallback, so the noise was not shown to be
       taken at the balance point.
     - medium
     - Every .noise run starts from a converged DC operating point, the
       deck prints an error when it does not, and each contributor is
       checked for sane noise.
     - adc_noise at every corner (doc/notes/noise.md).
   * - R11
     - adc_func and adc_test at tt. The rppd model of RZN prints that a
       voltage exceeds its vmax, read as the resistor leaving its fitted
       range during the 1.25 V return.
     - low
     - None needed. The warnings concern the voltage of a resistor end
       against its substrate terminal (model default vmax 9.9e9 V) and
       stand only in the Newton iterations of the first operating point.
       The real peak is at most 0.49 V across the resistor and 3.2 V to
       substrate over the corners, so the resistors were not resized.
     - buf_settle printing rz_across_peak_v and rz_body_peak_v at every
       corner on the extracted buffer (doc/notes/ramp_buffer.md, section 4).
   * - R12
     - buf_loop biased the follower at 1.0 V only, while the ramp spans
       0.40 to 1.79 V. At ff_hot with 12 pF the margin at 0.4 V was 59.1
       against 60.4 degrees at 1.0 V.
     - low
     - buf_loop prints the worst phase margin over inputs of 0.4, 1.0 and
       1.75 V.
     - buf_loop, row phase_margin, on the extracted buffer in both
       configurations.
   * - R13
     - Interleaving MFOLA with MFOLB in one well shorts na to nb, so LVS
       fails and the two followers fight.
     - medium
     - Each SRE half keeps its follower and SRE device in a well of its own
       source net, split in two and placed A B B A about the input pair.
     - LVS of signoff/ramp_buffer.toml, and its planted fault
       layout_well_tie, which ties one part's ring to the wrong half.
   * - R14
     - Once the buffer is drawn, its benches simulate the extraction, so a
       patch to its schematic is caught only by LVS.
     - medium
     - Circuit faults go into blocks that stay schematic: one in the
       comparator, aimed at comp_delay, and one that moves a figure of the
       model. Slips in the ramp source moved the model INL by 0.55 LSB at
       most, because the 10 um source device alone keeps its output
       conductance low, so the model's fault is a select slip in the column
       multiplexer (doc/notes/model.md, section 4).
     - The faults comparator_band_limit_cap (comp_delay) and
       column_test_select (model) of signoff/kloramp.toml.
   * - R15
     - Transistor INL is 0.005 to 0.031 LSB, so a model with no error terms
       passes both agreement rows.
     - medium
     - The model also prints its trip counts of both ramps before CDS
       against the transistors', held to 0.5 LSB by a project row, and its
       planted fault exceeds 1.5 LSB of INL.
     - The model bench at every corner, rows model_inl, model_agreement and
       trip_agreement, and the fault column_test_select.
   * - R16
     - The plan assumed 60 s a conversion. A five-column conversion takes
       160 to 280 s, so CI would exceed its budget.
     - medium
     - The budget is restated from measured runs, about 125 CPU-minutes
       once everything is built.
     - The CPU time of each bench and the CI wall time in the datasheet,
       section 6.
   * - R17
     - The buffer's port list dropped inn, so a layout closed as a follower
       would fail LVS and the loop could not be opened.
     - low
     - inn is a port of its own, joined to out only in ramp_gen.spice.
     - LVS of signoff/ramp_buffer.toml with inn labelled as a port, and
       buf_loop opening the loop at inn on the extracted netlist.
