* Input pins of the column logic, as kit standard cells on VLOGIC

* Each analog input is loaded by an inverter, which the co-simulated logic
* inverts back at its d_cosim port, so the column sees the same gate load
* with or without the state machine.
.subckt logic_inputs strobe out a0 a1 a2 a3 ab0 ab1 ab2 ab3 pd rst_n
+ strobe_n out_n a0_n a1_n a2_n a3_n ab0_n ab1_n ab2_n ab3_n pd_n rst_n_n vlogic vss
xin_strobe strobe_n strobe vlogic vss sg13g2_inv_1
xin_out out_n out vlogic vss sg13g2_inv_1
xin_a0 a0_n a0 vlogic vss sg13g2_inv_1
xin_a1 a1_n a1 vlogic vss sg13g2_inv_1
xin_a2 a2_n a2 vlogic vss sg13g2_inv_1
xin_a3 a3_n a3 vlogic vss sg13g2_inv_1
xin_ab0 ab0_n ab0 vlogic vss sg13g2_inv_1
xin_ab1 ab1_n ab1 vlogic vss sg13g2_inv_1
xin_ab2 ab2_n ab2 vlogic vss sg13g2_inv_1
xin_ab3 ab3_n ab3 vlogic vss sg13g2_inv_1
xin_pd pd_n pd vlogic vss sg13g2_inv_1
xin_rst rst_n_n rst_n vlogic vss sg13g2_inv_1
.ends logic_inputs
