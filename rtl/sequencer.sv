// Access sequencer: one SRAM access per clock period, its controls timed by a chain of kit delay cells.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cen,     // chip enable, active low
    input  logic        wen,     // write enable, active low
    input  logic        assist,  // negative-bitline kick on writes
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        pre_b,   // precharge, active low
    output logic        wlen,    // wordline enable, to the row decoder
    output logic        we,      // write drivers on
    output logic        boost,   // assist kick
    output logic        rden,    // read window, to the read timer
    output logic [3:0]  al,
    output logic [15:0] dl
);

    // Clock gates. The enables carry rst_n, so a reset that spans a rising edge of clk starts no access
    // when it is released, even while clk is high. A pulse that starts and ends inside one high phase
    // finds the gates still open and restarts the access from the reset registers, so RST_N must be
    // held low across a rising edge.
    logic en_a, en_w, gclk_a, gclk_w, ga;
    assign en_a = !cen && rst_n;
    assign en_w = !cen && !wen && rst_n;

    sky130_fd_sc_hd__dlclkp_1 u_cg_access (.CLK(clk), .GATE(en_a), .GCLK(gclk_a));
    sky130_fd_sc_hd__dlclkp_1 u_cg_write  (.CLK(clk), .GATE(en_w), .GCLK(gclk_w));
    // rst_n stops an access at once, even with clk held high.
    sky130_fd_sc_hd__and2_2   u_ga        (.A(gclk_a), .B(rst_n), .X(ga));

    // The delay chain.
    logic g1, g2, g3, g3_n;
    sky130_fd_sc_hd__dlygate4sd3_1 u_dly1 (.A(ga), .X(g1));
    sky130_fd_sc_hd__dlygate4sd3_1 u_dly2 (.A(g1), .X(g2));
    sky130_fd_sc_hd__dlygate4sd3_1 u_dly3 (.A(g2), .X(g3));
    sky130_fd_sc_hd__inv_1         u_g3n  (.A(g3), .Y(g3_n));

    // WE rises from a late copy of gclk_w, so that every dl bit has settled at the far write driver
    // first. Led by WE, each driver briefly pulls the bitline of the old data.
    logic gclk_w_late;
    sky130_fd_sc_hd__dlygate4sd1_1 u_dly_we (.A(gclk_w), .X(gclk_w_late));

    // Registers of the access: mode and address on every access, data on writes only.
    logic       wr_q, bo_q;
    logic [3:0] al_q;
    always_ff @(posedge gclk_a or negedge rst_n) begin
        if (!rst_n) begin
            wr_q <= 1'b0;
            bo_q <= 1'b0;
            al_q <= 4'd0;
        end else begin
            wr_q <= !wen;
            bo_q <= !wen && assist;
            al_q <= a;
        end
    end

    logic [15:0] dl_q;
    always_ff @(posedge gclk_w or negedge rst_n) begin
        if (!rst_n) dl_q <= 16'd0;
        else        dl_q <= d;
    end

    // One inverting gate for each control, with D one delay cell and F the fall of clk:
    //   pre_b  clk rise to F+3D                  (ga | g3) & rst_n
    //   we     clk rise to F+2D, writes          gclk_w_late & rst_n | g2 & wr_q
    //   wlen   D to F on writes, D to 3D on reads ga & g1 & (wr_q | !g3)
    //   rden   D to F, reads                     ga & g1 & !wr_q
    //   boost  3D to F+D, assisted writes        g1 & g3 & bo_q
    // No two clock inputs of a gate move together, and wr_q and bo_q change only while a later tap
    // still holds their gates off, so no control can glitch. SAE and the end of the read wordline
    // come from the replica row, which rden holds on until F. WLEN still falls at 3D on reads, so
    // the row is deselected before the replica bitline is restored.
    logic pre_n, we_n, wlen_n, rden_n, boost_n;
    sky130_fd_sc_hd__o21ai_2  u_pre   (.A1(ga), .A2(g3), .B1(rst_n), .Y(pre_n));
    sky130_fd_sc_hd__a22oi_2  u_we    (.A1(g2), .A2(wr_q), .B1(gclk_w_late), .B2(rst_n), .Y(we_n));
    sky130_fd_sc_hd__o211ai_2 u_wlen  (.A1(wr_q), .A2(g3_n), .B1(g1), .C1(ga), .Y(wlen_n));
    sky130_fd_sc_hd__nand3b_2 u_rden  (.A_N(wr_q), .B(g1), .C(ga), .Y(rden_n));
    sky130_fd_sc_hd__nand3_2  u_boost (.A(bo_q), .B(g3), .C(g1), .Y(boost_n));

    // Line drivers, for the loads of sixteen columns (gates and the wiring of the drawn column).
    sky130_fd_sc_hd__clkinv_8  u_drv_pre   (.A(pre_n),   .Y(pre_b));  // 67 fF
    sky130_fd_sc_hd__clkinv_8  u_drv_we    (.A(we_n),    .Y(we));     // 158 fF
    sky130_fd_sc_hd__clkinv_2  u_drv_rden  (.A(rden_n),  .Y(rden));   // 16 fF, two gates of the read timer and the replica row's inverter
    sky130_fd_sc_hd__clkinv_8  u_drv_boost (.A(boost_n), .Y(boost));  // 114 fF
    sky130_fd_sc_hd__clkinv_8  u_drv_wlen  (.A(wlen_n),  .Y(wlen));   // 40 fF, the row decoder

    for (genvar i = 0; i < 4; i++) begin : g_al
        sky130_fd_sc_hd__buf_4 u_drv (.A(al_q[i]), .X(al[i]));       // 15 fF
    end

    // Each dl bit reaches one write driver (about 11 fF with its wiring), so the register drives it alone.
    assign dl = dl_q;

endmodule
