# Hand-made chains are timed as written. RTL is mapped by Yosys and made legal by repair_design.

[chain]
file = "chain.v"
synthesise = false
# at 1.8 V the input of etlow_inv_4 takes more than the max_capacitance of any x1 cell, so only an x4 cell drives it
drivers = { a = "etlow_inv_4" }
# each A21OI B1 stage under its own side state, and the MUX2 select in both senses
prefer = { nand_a_b = 1, nand_b_a = 1, nor_a_b = 0, nor_a_c = 0, nor_b_a = 0, nor_b_c = 0, nor_c_a = 0, nor_c_b = 0, aoi_a1_a2 = 1, aoi_a1_b1 = 0, aoi_a2_a1 = 1, aoi_a2_b1 = 0, aoi_b1_00_a1 = 0, aoi_b1_00_a2 = 0, aoi_b1_01_a1 = 0, aoi_b1_01_a2 = 1, aoi_b1_10_a1 = 1, aoi_b1_10_a2 = 0, mux_a0_a1 = 0, mux_a0_s = 0, mux_a1_a0 = 0, mux_a1_s = 1, mux_sp_a0 = 0, mux_sp_a1 = 1, mux_sn_a0 = 1, mux_sn_a1 = 0 }

[weak]
file = "weak.v"
synthesise = false
prefer = { mux_a0 = 0, mux_a1 = 1 }
only = ["tt_025C_0v80", "ss_n40C_0v72", "ss_125C_0v72", "ff_n40C_0v88", "sf_n40C_0v72", "sf_125C_0v72", "fs_n40C_0v72",
        "fs_125C_0v72", "sf_n40C_0v88", "sf_125C_0v88", "fs_n40C_0v88", "fs_125C_0v88"]
reason = "etlow_inv_4's input takes 24.0 fF at tt_025C_1v80 and 19.1 fF at tt_025C_1v20, which with 1.7 fF of wire is past the 20 fF max_capacitance of etlow_buf_1"

[adder4]
file = "adder4.v"
synthesise = true

[parity8]
file = "parity8.v"
synthesise = true

[fanout]
file = "fanout.v"
synthesise = true

[passthrough]
file = "passthrough.v"
synthesise = true
