* column_fsm under Icarus, with kit standard cells at its pins

* The deck defines the parameter vdd and includes logic_inputs.spice.
* first_edge is the time of the first rising clock edge, from 1 ps to 4 ns.
* clk is the digital bench clock, which clock_copy below turns into an analog node.
.subckt column_logic strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n
+ nrech addr0 addr1 addr2 addr3 event_o collision ready vlogic vss clk
+ first_edge=2n

* Input pins
xinputs strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n
+ strobe_n out_n a0_n a1_n a2_n a3_n ab0_n ab1_n ab2_n ab3_n pd_n rst_n_n vlogic vss logic_inputs

* Both thresholds sit at vdd/2, because an input between them reaches
* Icarus as x and a clock edge through x counts twice.
abridge_in [strobe_n out_n a3_n a2_n a1_n a0_n ab3_n ab2_n ab1_n ab0_n pd_n rst_n_n]
+ [strobe_d out_d a3_d a2_d a1_d a0_d ab3_d ab2_d ab1_d ab0_d pd_d rst_n_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Bench clock, 250 MHz
aclock %v(vss) clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[250meg 250meg] duty_cycle=0.5
+ init_phase={180 - 90*first_edge/1n} rise_delay=1p fall_delay=1p

* State machine
* The ports follow column_fsm_cosim, most significant bit first.
afsm [clk ~rst_n_d ~pd_d ~strobe_d ~out_d ~a3_d ~a2_d ~a1_d ~a0_d ~ab3_d ~ab2_d ~ab1_d ~ab0_d]
+ [arm_d nrech_d addr3_d addr2_d addr1_d addr0_d event_d collision_d ready_d] fsm
* Icarus cannot step back when ngspice rejects a time step. With a 1 ps
* output delay ngspice stepped back across outputs that Icarus had already
* made (time reversal errors), and at 300 ps to 700 ps the steps at the output
* events collapsed (timestep too small). The default 1 ns gave clean runs, and
* it stands for the clock-to-output time of the logic and its output buffers.
* Every deck that runs it caps the time step at 0.5 ns, half that delay, so no
* output is produced inside a step that ngspice may still reject.
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_fsm"] delay=1n

* Output drivers
* Each output gets its own bridge with 100 ps edges into its standard cell.
* With 1 ps edges the time step collapsed at output events, whether the bridges
* were shared or not.
abridge_nrech [nrech_d] [nrech_a] to_analog
* arm, the latch's and the flag's internal enable, seen by the benches only
abridge_arm [arm_d] [arm_seen] to_analog
abridge_addr3 [addr3_d] [addr3_a] to_analog
abridge_addr2 [addr2_d] [addr2_a] to_analog
abridge_addr1 [addr1_d] [addr1_a] to_analog
abridge_addr0 [addr0_d] [addr0_a] to_analog
abridge_event [event_d] [event_a] to_analog
abridge_collision [collision_d] [collision_a] to_analog
abridge_ready [ready_d] [ready_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xout_nrech nrech nrech_a vlogic vss sg13g2_buf_4
xout_addr0 addr0 addr0_a vlogic vss sg13g2_buf_1
xout_addr1 addr1 addr1_a vlogic vss sg13g2_buf_1
xout_addr2 addr2 addr2_a vlogic vss sg13g2_buf_1
xout_addr3 addr3 addr3_a vlogic vss sg13g2_buf_1
xout_event event_o event_a vlogic vss sg13g2_buf_1
xout_collision collision collision_a vlogic vss sg13g2_buf_1
xout_ready ready ready_a vlogic vss sg13g2_buf_1

* Next stage
* Each output drives one kit inverter through 10 fF of route, as it would
* drive the chip's logic.
cload_addr0 addr0 vss 10f
cload_addr1 addr1 vss 10f
cload_addr2 addr2 vss 10f
cload_addr3 addr3 vss 10f
cload_event event_o vss 10f
cload_collision collision vss 10f
cload_ready ready vss 10f
xload_addr0 addr0_n addr0 vlogic vss sg13g2_inv_1
xload_addr1 addr1_n addr1 vlogic vss sg13g2_inv_1
xload_addr2 addr2_n addr2 vlogic vss sg13g2_inv_1
xload_addr3 addr3_n addr3 vlogic vss sg13g2_inv_1
xload_event event_n event_o vlogic vss sg13g2_inv_1
xload_collision collision_n collision vlogic vss sg13g2_inv_1
xload_ready ready_n ready vlogic vss sg13g2_inv_1
.ends column_logic

* Analog copy of the bench clock, for the decks whose figures depend on its phase
* Its 100 ps edges each cost a cluster of short time steps, so only those decks
* instantiate it.
.subckt clock_copy clk clock_seen
abridge_clock [clk] [clock_seen] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends clock_copy
