// ---------------------------------------------------------------------------------------------
// tile.v: Omtix logic tile, structural netlist
// ---------------------------------------------------------------------------------------------

module omtix_tile (
    input  wire       clk,
    input  wire       cfg_clk,
    input  wire       cfg_load,
    input  wire       reset_b,
    input  wire       cfg_in,
    input  wire [3:0] track_in,
    output wire       cfg_out,
    output wire [1:0] track_out
);

    wire [35:0] chain;
    wire [15:0] lut_bit;
    wire [3:0]  lut_stage;
    wire        lut_out;
    wire        le_q;
    wire        le_out;
    wire        out_sel;
    wire [15:0] sb_sel;
    wire [3:0]  sb_x;
    wire [3:0]  drive_b;

    // Configuration chain
    sky130_fd_sc_hd__dfxtp_1 chain_0  (.CLK(cfg_clk), .D(cfg_in),    .Q(chain[0]));
    sky130_fd_sc_hd__dfxtp_1 chain_1  (.CLK(cfg_clk), .D(chain[0]),  .Q(chain[1]));
    sky130_fd_sc_hd__dfxtp_1 chain_2  (.CLK(cfg_clk), .D(chain[1]),  .Q(chain[2]));
    sky130_fd_sc_hd__dfxtp_1 chain_3  (.CLK(cfg_clk), .D(chain[2]),  .Q(chain[3]));
    sky130_fd_sc_hd__dfxtp_1 chain_4  (.CLK(cfg_clk), .D(chain[3]),  .Q(chain[4]));
    sky130_fd_sc_hd__dfxtp_1 chain_5  (.CLK(cfg_clk), .D(chain[4]),  .Q(chain[5]));
    sky130_fd_sc_hd__dfxtp_1 chain_6  (.CLK(cfg_clk), .D(chain[5]),  .Q(chain[6]));
    sky130_fd_sc_hd__dfxtp_1 chain_7  (.CLK(cfg_clk), .D(chain[6]),  .Q(chain[7]));
    sky130_fd_sc_hd__dfxtp_1 chain_8  (.CLK(cfg_clk), .D(chain[7]),  .Q(chain[8]));
    sky130_fd_sc_hd__dfxtp_1 chain_9  (.CLK(cfg_clk), .D(chain[8]),  .Q(chain[9]));
    sky130_fd_sc_hd__dfxtp_1 chain_10 (.CLK(cfg_clk), .D(chain[9]),  .Q(chain[10]));
    sky130_fd_sc_hd__dfxtp_1 chain_11 (.CLK(cfg_clk), .D(chain[10]), .Q(chain[11]));
    sky130_fd_sc_hd__dfxtp_1 chain_12 (.CLK(cfg_clk), .D(chain[11]), .Q(chain[12]));
    sky130_fd_sc_hd__dfxtp_1 chain_13 (.CLK(cfg_clk), .D(chain[12]), .Q(chain[13]));
    sky130_fd_sc_hd__dfxtp_1 chain_14 (.CLK(cfg_clk), .D(chain[13]), .Q(chain[14]));
    sky130_fd_sc_hd__dfxtp_1 chain_15 (.CLK(cfg_clk), .D(chain[14]), .Q(chain[15]));
    sky130_fd_sc_hd__dfxtp_1 chain_16 (.CLK(cfg_clk), .D(chain[15]), .Q(chain[16]));
    sky130_fd_sc_hd__dfxtp_1 chain_17 (.CLK(cfg_clk), .D(chain[16]), .Q(chain[17]));
    sky130_fd_sc_hd__dfxtp_1 chain_18 (.CLK(cfg_clk), .D(chain[17]), .Q(chain[18]));
    sky130_fd_sc_hd__dfxtp_1 chain_19 (.CLK(cfg_clk), .D(chain[18]), .Q(chain[19]));
    sky130_fd_sc_hd__dfxtp_1 chain_20 (.CLK(cfg_clk), .D(chain[19]), .Q(chain[20]));
    sky130_fd_sc_hd__dfxtp_1 chain_21 (.CLK(cfg_clk), .D(chain[20]), .Q(chain[21]));
    sky130_fd_sc_hd__dfxtp_1 chain_22 (.CLK(cfg_clk), .D(chain[21]), .Q(chain[22]));
    sky130_fd_sc_hd__dfxtp_1 chain_23 (.CLK(cfg_clk), .D(chain[22]), .Q(chain[23]));
    sky130_fd_sc_hd__dfxtp_1 chain_24 (.CLK(cfg_clk), .D(chain[23]), .Q(chain[24]));
    sky130_fd_sc_hd__dfxtp_1 chain_25 (.CLK(cfg_clk), .D(chain[24]), .Q(chain[25]));
    sky130_fd_sc_hd__dfxtp_1 chain_26 (.CLK(cfg_clk), .D(chain[25]), .Q(chain[26]));
    sky130_fd_sc_hd__dfxtp_1 chain_27 (.CLK(cfg_clk), .D(chain[26]), .Q(chain[27]));
    sky130_fd_sc_hd__dfxtp_1 chain_28 (.CLK(cfg_clk), .D(chain[27]), .Q(chain[28]));
    sky130_fd_sc_hd__dfxtp_1 chain_29 (.CLK(cfg_clk), .D(chain[28]), .Q(chain[29]));
    sky130_fd_sc_hd__dfxtp_1 chain_30 (.CLK(cfg_clk), .D(chain[29]), .Q(chain[30]));
    sky130_fd_sc_hd__dfxtp_1 chain_31 (.CLK(cfg_clk), .D(chain[30]), .Q(chain[31]));
    sky130_fd_sc_hd__dfxtp_1 chain_32 (.CLK(cfg_clk), .D(chain[31]), .Q(chain[32]));
    sky130_fd_sc_hd__dfxtp_1 chain_33 (.CLK(cfg_clk), .D(chain[32]), .Q(chain[33]));
    sky130_fd_sc_hd__dfxtp_1 chain_34 (.CLK(cfg_clk), .D(chain[33]), .Q(chain[34]));
    sky130_fd_sc_hd__dfxtp_1 chain_35 (.CLK(cfg_clk), .D(chain[34]), .Q(chain[35]));
    sky130_fd_sc_hd__dfxtp_1 chain_36 (.CLK(cfg_clk), .D(chain[35]), .Q(cfg_out));

    // LUT configuration, bits 0 to 15
    cfg_latch_1 lut_cfg_0  (.D(chain[0]),  .GATE(cfg_load), .Q(lut_bit[0]),  .Q_N());
    cfg_latch_1 lut_cfg_1  (.D(chain[1]),  .GATE(cfg_load), .Q(lut_bit[1]),  .Q_N());
    cfg_latch_1 lut_cfg_2  (.D(chain[2]),  .GATE(cfg_load), .Q(lut_bit[2]),  .Q_N());
    cfg_latch_1 lut_cfg_3  (.D(chain[3]),  .GATE(cfg_load), .Q(lut_bit[3]),  .Q_N());
    cfg_latch_1 lut_cfg_4  (.D(chain[4]),  .GATE(cfg_load), .Q(lut_bit[4]),  .Q_N());
    cfg_latch_1 lut_cfg_5  (.D(chain[5]),  .GATE(cfg_load), .Q(lut_bit[5]),  .Q_N());
    cfg_latch_1 lut_cfg_6  (.D(chain[6]),  .GATE(cfg_load), .Q(lut_bit[6]),  .Q_N());
    cfg_latch_1 lut_cfg_7  (.D(chain[7]),  .GATE(cfg_load), .Q(lut_bit[7]),  .Q_N());
    cfg_latch_1 lut_cfg_8  (.D(chain[8]),  .GATE(cfg_load), .Q(lut_bit[8]),  .Q_N());
    cfg_latch_1 lut_cfg_9  (.D(chain[9]),  .GATE(cfg_load), .Q(lut_bit[9]),  .Q_N());
    cfg_latch_1 lut_cfg_10 (.D(chain[10]), .GATE(cfg_load), .Q(lut_bit[10]), .Q_N());
    cfg_latch_1 lut_cfg_11 (.D(chain[11]), .GATE(cfg_load), .Q(lut_bit[11]), .Q_N());
    cfg_latch_1 lut_cfg_12 (.D(chain[12]), .GATE(cfg_load), .Q(lut_bit[12]), .Q_N());
    cfg_latch_1 lut_cfg_13 (.D(chain[13]), .GATE(cfg_load), .Q(lut_bit[13]), .Q_N());
    cfg_latch_1 lut_cfg_14 (.D(chain[14]), .GATE(cfg_load), .Q(lut_bit[14]), .Q_N());
    cfg_latch_1 lut_cfg_15 (.D(chain[15]), .GATE(cfg_load), .Q(lut_bit[15]), .Q_N());

    // Output select, bit 16
    cfg_latch_1 out_sel_cfg (.D(chain[16]), .GATE(cfg_load), .Q(out_sel), .Q_N());

    // Switch-box selects, bits 17 to 32 (one-hot per mux)
    cfg_latch_1 sb_cfg_0  (.D(chain[17]), .GATE(cfg_load), .Q(sb_sel[0]),  .Q_N());
    cfg_latch_1 sb_cfg_1  (.D(chain[18]), .GATE(cfg_load), .Q(sb_sel[1]),  .Q_N());
    cfg_latch_1 sb_cfg_2  (.D(chain[19]), .GATE(cfg_load), .Q(sb_sel[2]),  .Q_N());
    cfg_latch_1 sb_cfg_3  (.D(chain[20]), .GATE(cfg_load), .Q(sb_sel[3]),  .Q_N());
    cfg_latch_1 sb_cfg_4  (.D(chain[21]), .GATE(cfg_load), .Q(sb_sel[4]),  .Q_N());
    cfg_latch_1 sb_cfg_5  (.D(chain[22]), .GATE(cfg_load), .Q(sb_sel[5]),  .Q_N());
    cfg_latch_1 sb_cfg_6  (.D(chain[23]), .GATE(cfg_load), .Q(sb_sel[6]),  .Q_N());
    cfg_latch_1 sb_cfg_7  (.D(chain[24]), .GATE(cfg_load), .Q(sb_sel[7]),  .Q_N());
    cfg_latch_1 sb_cfg_8  (.D(chain[25]), .GATE(cfg_load), .Q(sb_sel[8]),  .Q_N());
    cfg_latch_1 sb_cfg_9  (.D(chain[26]), .GATE(cfg_load), .Q(sb_sel[9]),  .Q_N());
    cfg_latch_1 sb_cfg_10 (.D(chain[27]), .GATE(cfg_load), .Q(sb_sel[10]), .Q_N());
    cfg_latch_1 sb_cfg_11 (.D(chain[28]), .GATE(cfg_load), .Q(sb_sel[11]), .Q_N());
    cfg_latch_1 sb_cfg_12 (.D(chain[29]), .GATE(cfg_load), .Q(sb_sel[12]), .Q_N());
    cfg_latch_1 sb_cfg_13 (.D(chain[30]), .GATE(cfg_load), .Q(sb_sel[13]), .Q_N());
    cfg_latch_1 sb_cfg_14 (.D(chain[31]), .GATE(cfg_load), .Q(sb_sel[14]), .Q_N());
    cfg_latch_1 sb_cfg_15 (.D(chain[32]), .GATE(cfg_load), .Q(sb_sel[15]), .Q_N());

    // Track-driver enables, bits 33 to 36
    // Reset clears Q and so raises Q_N, which holds every TE_B high: no driver is on after reset.
    sky130_fd_sc_hd__dlrbp_1 drive_cfg_0 (.D(chain[33]), .GATE(cfg_load), .RESET_B(reset_b), .Q(), .Q_N(drive_b[0]));
    sky130_fd_sc_hd__dlrbp_1 drive_cfg_1 (.D(chain[34]), .GATE(cfg_load), .RESET_B(reset_b), .Q(), .Q_N(drive_b[1]));
    sky130_fd_sc_hd__dlrbp_1 drive_cfg_2 (.D(chain[35]), .GATE(cfg_load), .RESET_B(reset_b), .Q(), .Q_N(drive_b[2]));
    sky130_fd_sc_hd__dlrbp_1 drive_cfg_3 (.D(cfg_out),   .GATE(cfg_load), .RESET_B(reset_b), .Q(), .Q_N(drive_b[3]));

    // LUT4
    lutmux4_1 lut_mux_0 (.A0(lut_bit[0]),  .A1(lut_bit[1]),  .A2(lut_bit[2]),  .A3(lut_bit[3]),  .S0(track_in[0]), .S1(track_in[1]), .X(lut_stage[0]));
    lutmux4_1 lut_mux_1 (.A0(lut_bit[4]),  .A1(lut_bit[5]),  .A2(lut_bit[6]),  .A3(lut_bit[7]),  .S0(track_in[0]), .S1(track_in[1]), .X(lut_stage[1]));
    lutmux4_1 lut_mux_2 (.A0(lut_bit[8]),  .A1(lut_bit[9]),  .A2(lut_bit[10]), .A3(lut_bit[11]), .S0(track_in[0]), .S1(track_in[1]), .X(lut_stage[2]));
    lutmux4_1 lut_mux_3 (.A0(lut_bit[12]), .A1(lut_bit[13]), .A2(lut_bit[14]), .A3(lut_bit[15]), .S0(track_in[0]), .S1(track_in[1]), .X(lut_stage[3]));
    lutmux4_1 lut_mux_4 (.A0(lut_stage[0]), .A1(lut_stage[1]), .A2(lut_stage[2]), .A3(lut_stage[3]), .S0(track_in[2]), .S1(track_in[3]), .X(lut_out));

    // Logic element flop and output select
    sky130_fd_sc_hd__dfxtp_1 le_flop (.CLK(clk), .D(lut_out), .Q(le_q));
    sky130_fd_sc_hd__mux2_1 le_select (.A0(lut_out), .A1(le_q), .S(out_sel), .X(le_out));

    // Switch-box muxes
    sbmux4_1 sb_mux_0 (.A0(le_out), .A1(track_in[0]), .A2(track_in[1]), .A3(track_in[2]), .S0(sb_sel[0]),  .S1(sb_sel[1]),  .S2(sb_sel[2]),  .S3(sb_sel[3]),  .X(sb_x[0]));
    sbmux4_1 sb_mux_1 (.A0(le_out), .A1(track_in[1]), .A2(track_in[2]), .A3(track_in[3]), .S0(sb_sel[4]),  .S1(sb_sel[5]),  .S2(sb_sel[6]),  .S3(sb_sel[7]),  .X(sb_x[1]));
    sbmux4_1 sb_mux_2 (.A0(le_out), .A1(track_in[2]), .A2(track_in[3]), .A3(track_in[0]), .S0(sb_sel[8]),  .S1(sb_sel[9]),  .S2(sb_sel[10]), .S3(sb_sel[11]), .X(sb_x[2]));
    sbmux4_1 sb_mux_3 (.A0(le_out), .A1(track_in[3]), .A2(track_in[0]), .A3(track_in[1]), .S0(sb_sel[12]), .S1(sb_sel[13]), .S2(sb_sel[14]), .S3(sb_sel[15]), .X(sb_x[3]));

    // Track drivers, two on each track
    sbtbuf_2 track_drive_0 (.A(sb_x[0]), .TE_B(drive_b[0]), .Z(track_out[0]));
    sbtbuf_2 track_drive_1 (.A(sb_x[1]), .TE_B(drive_b[1]), .Z(track_out[0]));
    sbtbuf_2 track_drive_2 (.A(sb_x[2]), .TE_B(drive_b[2]), .Z(track_out[1]));
    sbtbuf_2 track_drive_3 (.A(sb_x[3]), .TE_B(drive_b[3]), .Z(track_out[1]));

endmodule
