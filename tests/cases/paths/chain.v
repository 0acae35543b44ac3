// A chain through every arc kind of the seven cells, side inputs held from ports.
module chain (
    input  wire a,
    input  wire nand_a_b, nand_b_a,
    input  wire nor_a_b, nor_a_c, nor_b_a, nor_b_c, nor_c_a, nor_c_b,
    input  wire aoi_a1_a2, aoi_a1_b1, aoi_a2_a1, aoi_a2_b1,
    input  wire aoi_b1_00_a1, aoi_b1_00_a2, aoi_b1_01_a1, aoi_b1_01_a2, aoi_b1_10_a1, aoi_b1_10_a2,
    input  wire mux_a0_a1, mux_a0_s, mux_a1_a0, mux_a1_s,
    input  wire mux_sp_a0, mux_sp_a1, mux_sn_a0, mux_sn_a1,
    output wire y
);

    wire [16:0] n;

    etlow_inv_4   inv_4   (.A(a),    .Y(n[0]));
    etlow_inv_1   inv_1   (.A(n[0]), .Y(n[1]));
    etlow_buf_1   buf_1   (.A(n[1]), .X(n[2]));
    etlow_nand2_1 nand_a  (.A(n[2]), .B(nand_a_b), .Y(n[3]));
    etlow_nand2_1 nand_b  (.A(nand_b_a), .B(n[3]), .Y(n[4]));
    etlow_nor3_1  nor_a   (.A(n[4]), .B(nor_a_b), .C(nor_a_c), .Y(n[5]));
    etlow_nor3_1  nor_b   (.A(nor_b_a), .B(n[5]), .C(nor_b_c), .Y(n[6]));
    etlow_nor3_1  nor_c   (.A(nor_c_a), .B(nor_c_b), .C(n[6]), .Y(n[7]));
    etlow_a21oi_1 aoi_a1  (.A1(n[7]), .A2(aoi_a1_a2), .B1(aoi_a1_b1), .Y(n[8]));
    etlow_a21oi_1 aoi_a2  (.A1(aoi_a2_a1), .A2(n[8]), .B1(aoi_a2_b1), .Y(n[9]));
    etlow_a21oi_1 aoi_b00 (.A1(aoi_b1_00_a1), .A2(aoi_b1_00_a2), .B1(n[9]), .Y(n[10]));
    etlow_a21oi_1 aoi_b01 (.A1(aoi_b1_01_a1), .A2(aoi_b1_01_a2), .B1(n[10]), .Y(n[11]));
    etlow_a21oi_1 aoi_b10 (.A1(aoi_b1_10_a1), .A2(aoi_b1_10_a2), .B1(n[11]), .Y(n[12]));
    etlow_mux2_1  mux_a0  (.A0(n[12]), .A1(mux_a0_a1), .S(mux_a0_s), .X(n[13]));
    etlow_mux2_1  mux_a1  (.A0(mux_a1_a0), .A1(n[13]), .S(mux_a1_s), .X(n[14]));
    etlow_mux2_1  mux_sp  (.A0(mux_sp_a0), .A1(mux_sp_a1), .S(n[14]), .X(n[15]));
    etlow_mux2_1  mux_sn  (.A0(mux_sn_a0), .A1(mux_sn_a1), .S(n[15]), .X(n[16]));
    etlow_inv_1   out     (.A(n[16]), .Y(y));

endmodule
