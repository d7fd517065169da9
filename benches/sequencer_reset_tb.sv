`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 20.0;      // 50 MHz
    localparam real HIGH = 10.0;
    localparam real ASSERT_AT = 3.0;
    localparam real CLOCK_START = 5.0;  // first rise at 15 ns
    localparam real INPUTS_KNOWN = 45.0;
    localparam real RELEASE_RISE = 55.0;
    localparam real SAMPLE_STEP = 0.05;
    localparam int  ACCESSES = 40;
    localparam int  CASES = 12;
    localparam int  OUTPUTS = 25;

    // Release points after the rise at RELEASE_RISE, in both phases and at and near both edges
    function automatic real release_offset(input int index);
        case (index)
            0:       return 0.0;
            1:       return 0.01;
            2:       return 0.5;
            3:       return 5.0;
            4:       return 9.5;
            5:       return 9.99;
            6:       return 10.0;
            7:       return 10.01;
            8:       return 10.5;
            9:       return 15.0;
            10:      return 19.5;
            default: return 19.99;
        endcase
    endfunction

    logic              clk = 1'bx;
    logic              cen = 1'bx, wen = 1'bx, assist = 1'bx;
    logic [3:0]        a = 'x;
    logic [15:0]       d = 'x;
    logic [CASES-1:0]  rst_n = 'x;
    wire  [OUTPUTS-1:0] outputs [CASES];
    int                accesses [CASES];

    for (genvar i = 0; i < CASES; i++) begin : g_case
        wire        pre_b, wlen, we, boost, rden;
        wire [3:0]  al;
        wire [15:0] dl;

        sequencer dut (
            .clk, .rst_n(rst_n[i]), .cen, .wen, .assist, .a, .d,
            .pre_b, .wlen, .we, .boost, .rden, .al, .dl
        );

        assign outputs[i] = {pre_b, wlen, we, boost, rden, al, dl};

        initial begin
            accesses[i] = 0;
            #(RELEASE_RISE + release_offset(i));
            rst_n[i] = 1'b1;
        end

        always @(posedge pre_b) if (rst_n[i] === 1'b1) accesses[i]++;
    end

    // POWER-UP AND RESET
    integer seed = 4321;

    initial begin
        #(ASSERT_AT);
        rst_n = '0;

        #(CLOCK_START - ASSERT_AT);
        clk = 1'b0;

        #(INPUTS_KNOWN - CLOCK_START);
        {cen, wen, assist} = 3'b110;
        a = 4'd0;
        d = 16'd0;
    end

    always @(clk) if (clk !== 1'bx) clk <= #(HIGH) !clk;

    // ACCESSES
    // Mostly accesses, with idle periods between, inputs moved in the low phase.
    initial begin
        #(RELEASE_RISE);
        repeat (ACCESSES + 2) begin
            #(HIGH + 5.0);
            {cen, wen, assist} = 3'($random(seed));
            cen = cen && ($random(seed) % 4 == 0);
            a = $random(seed);
            d = $random(seed);
            @(posedge clk);
        end
    end

    // SAMPLING
    // Every 50 ps from the assertion of RST_N on, in every case
    logic [OUTPUTS-1:0] unknown [CASES];
    int unknown_outputs = 0;

    initial begin
        for (int i = 0; i < CASES; i++) unknown[i] = '0;
        #(ASSERT_AT);
        while ($realtime < RELEASE_RISE + (ACCESSES + 2) * PERIOD) begin
            #(SAMPLE_STEP);
            for (int i = 0; i < CASES; i++)
                if ($isunknown(outputs[i]))
                    for (int b = 0; b < OUTPUTS; b++)
                        if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) unknown[i][b] = 1'b1;
        end

        for (int i = 0; i < CASES; i++) begin
            $display("release %0.2f ns after a rise: %0d accesses, unknown bits %b (pre_b wlen we boost rden al dl)",
                     release_offset(i), accesses[i], unknown[i]);
            unknown_outputs += $countones(unknown[i]);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100_000;
        $fatal(1, "time-out");
    end

endmodule
