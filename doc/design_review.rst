SUCRE design review findings
============================

The plan was reviewed before any design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added case R2-1.
Each serious finding has a run or test in the project that would show it again. Minor findings
name the figure that tracks them where there is one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - At ff_hot, count 1 closes the shunt while the series switch still conducts. The PMUT pin
       falls from its 0.9 V bias, CB couples the step onto G, and MC's gate-source voltage
       passes 5.6 V.
     - serious
     - G's hold path through MC and MBN is kept low, and the shunt gates are driven from the
       level shifter's slow output, so the pin slews slowly when the shunt closes.
     - ``system.g_dip_mv`` and ``system.oxide_v`` at every corner (rows oxide_stress and main)
   * - DR2
     - tx_req falls during a pulse at ff_hot. Count 3 discharges G with the pin at 5.5 V and
       count 1 dumps 20 pF at 5.5 V through MR and MS, driving G about 1 V below ground.
     - serious
     - A sense cell on each PMUT pin, enabled in transmit only, and a sequencer that leaves
       count 5 only after both pins have read low for a whole dwell.
     - System bench phase (b), request dropped in the middle of a txp pulse. Logic testbench
       case "hold, pin high" for each pin.
   * - DR3
     - A reset that jumps the counter from receive to count 4, and a stopped clock that leaves
       G, boot_b and the wells floating.
     - serious
     - rst_n sets the sequencer asynchronously and is released on a clock edge. The review
       chose the receive state. Simulation then showed that a reset from transmit kicks the
       pin below ground while MR's gate rises (see the design failures), so the reset state is
       count 1, with both RX switches on, and the counter steps down to receive after its
       release. The boot_b pair has its own non-overlap in the 5 V domain. A reset during a
       pulse is outside the interface.
     - System bench phase (d), reset in transmit with the pulser idle. Logic testbench reset at
       every count, going up and going down.
   * - DR4
     - The native charger keeps about 0.72 V of threshold at 3.8 V of source-bulk voltage at
       ss_cold, not 0.45 V.
     - minor
     - The budget uses 0.72 V and MC uses L = 0.9 um.
     - ``system.boot_vgs_v`` at ss_cold (row bootstrap_vgs)
   * - DR5
     - A decoded binary count passes through illegal codes while its flops switch.
     - minor
     - Each output has its own flop, loaded from the decode of the next count.
     - Logic testbench, run on the RTL and on the synthesised kit-cell netlist (``make logic``)
   * - DR6
     - After the return to receive the front end must re-bias about 24 pF through its bias
       resistor, which takes about 17 us with 100 kohm.
     - minor
     - The system bench prints the settling time and the datasheet states the bias it assumes.
     - ``system.rx_settle_us``
   * - DR7
     - The plan's charge-sharing formula gave the loss of bootstrap voltage as the move of G.
     - minor
     - Corrected in the plan. Nothing in the circuit depends on it.
     - none needed
   * - DR8
     - CB sized against MT's gate load overstates the charge-sharing loss.
     - minor
     - CB is sized against the fixed capacitance at G.
     - ``system.boot_vgs_v`` at ss_cold
   * - DR9
     - MC's G-side diffusion reaches about 2 vdd5 - 0.6 V above its grounded body.
     - minor, open
     - The model's junction breakdown (12.7 V) is above the peak, but the kit's operating
       limit for nfet_05v0_nvt was not found in the material searched here, so the case stays
       open.
     - ``system.charger_drain_v`` (peak G voltage against the substrate)
   * - DR10
     - The off-isolation spike is tens of microvolts and sits near ngspice's default
       tolerances.
     - minor
     - The spike bench uses a 50 ps step limit and vntol of 1 nV.
     - ``spike.peak_mv``
   * - DR11
     - MR, MS, MWG, MBP and the level shifters see exactly vdd5, so any overshoot of the PMUT
       pin above the rail breaks the 5.6 V row, which a pure 20 pF load can't show.
     - minor
     - The system bench's PMUT electrode has a motional branch beside its 20 pF.
     - ``system.oxide_v``
   * - DR12
     - About 27 CPU minutes of simulation, and a 0.1 ns step in the system bench alone would
       take about 35 minutes.
     - minor
     - The system bench uses a 1 ns step limit.
     - CI time. A clean-clone ``.ci/run`` of this version took 12 minutes on 8 cores.
   * - R2-1
     - At count 5 with tx_ready high, tx_req falls just before a clock edge and the pulser,
       never told to stop, starts a 500 ns pulse 10 ns later. The synchronised pin bits still
       read low, count 5 is left, count 3 traps the charge and count 1 dumps it through MR and
       MS.
     - serious
     - The interface forbids any pulse that starts rising after tx_req has fallen, and tx_ready
       follows tx_req down at once. The sequencer also restarts its dwell when the request
       changes and whenever a pin reads high at count 5, so a pulse that started before tx_req
       fell is seen before count 5 is left.
     - System bench phase (c), request dropped between pulses with the pulser obeying the
       rule. Logic testbench case "pulse at the request edge".
