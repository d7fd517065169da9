`timescale 1ns / 1ps

module sequencer_tb;
    import bench_delay::*;

    localparam real PERIOD = 20.0;               // 50 MHz
    localparam real HIGH = 10.0;
    localparam real TOLERANCE = 0.001;
    localparam real WINDOW_END = PERIOD - 0.002;  // every edge of an access lies inside its period
    localparam real INPUT_OFFSET = 15.0;          // inputs change here unless a test sweeps them
    localparam int  LEAST_CHECKS = 20000;
    localparam int  PRINTED_FAILURES = 40;

    localparam int PRE_B = 0, WLEN = 1, WE = 2, BOOST = 3, RDEN = 4, CONTROLS = 5;
    localparam int MAX_EDGES = 8;

    typedef enum {IDLE, READ, WRITE} kind_t;

    logic        clk = 1'b0;
    logic        rst_n, cen, wen, assist;
    logic [3:0]  a;
    logic [15:0] d;
    wire         pre_b, wlen, we, boost, rden;
    wire  [3:0]  al;
    wire  [15:0] dl;

    sequencer dut (.*);

    always #(HIGH) clk = !clk;

    integer seed = 1234;
    int     failures = 0;
    int     checks = 0;
    bit     checking = 1'b0;

    function automatic string line_name(input int line);
        case (line)
            PRE_B:   return "pre_b";
            WLEN:    return "wlen";
            WE:      return "we";
            BOOST:   return "boost";
            default: return "rden";
        endcase
    endfunction

    function automatic string kind_name(input kind_t kind, input bit assisted);
        case (kind)
            IDLE:    return "idle";
            READ:    return "read";
            default: return assisted ? "assisted write" : "unassisted write";
        endcase
    endfunction

    function automatic bit near(input real time_a, input real time_b);
        return time_a - time_b < TOLERANCE && time_b - time_a < TOLERANCE;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL at %0.3f ns (D %0.2f ns): %s", $realtime, delay_ns, what);
        end
    endtask

    // EDGE RECORD
    // Every change of a control is kept with its time, delta-cycle glitches included.
    real  edge_time  [CONTROLS][MAX_EDGES];
    logic edge_value [CONTROLS][MAX_EDGES];
    int   edge_count [CONTROLS];

    task automatic note_edge(input int line, input logic value);
        if (edge_count[line] < MAX_EDGES) begin
            edge_time[line][edge_count[line]] = $realtime;
            edge_value[line][edge_count[line]] = value;
        end
        edge_count[line]++;
    endtask

    always @(pre_b) note_edge(PRE_B, pre_b);
    always @(wlen)  note_edge(WLEN, wlen);
    always @(we)    note_edge(WE, we);
    always @(boost) note_edge(BOOST, boost);
    always @(rden)  note_edge(RDEN, rden);

    int  al_changes [4];
    real al_changed_at [4];
    int  dl_changes [16];
    real dl_changed_at [16];

    for (genvar i = 0; i < 4; i++) begin : g_al_watch
        always @(al[i]) begin
            al_changes[i]++;
            al_changed_at[i] = $realtime;
        end
    end

    for (genvar i = 0; i < 16; i++) begin : g_dl_watch
        always @(dl[i]) begin
            dl_changes[i]++;
            dl_changed_at[i] = $realtime;
        end
    end

    // ACCESS AS REGISTERED
    kind_t       kind = IDLE;
    bit          assisted;
    real         rise;
    real         reset_at;
    logic [3:0]  al_before, al_registered;
    logic [15:0] dl_before, dl_registered;

    always @(negedge rst_n) reset_at = $realtime;

    // REFERENCE MODEL
    // With D one delay cell and F the fall of clk: pre_b from the rise to F+3D, we from the rise
    // to F+2D on writes, wlen D to F on writes and D to 3D on reads, rden D to F on reads, boost
    // 3D to F+D on assisted writes. A reset cuts every pulse at once.
    real  want_time  [CONTROLS][MAX_EDGES];
    logic want_value [CONTROLS][MAX_EDGES];
    int   want_count [CONTROLS];

    task automatic want(input int line, input real at, input logic value);
        want_time[line][want_count[line]] = at;
        want_value[line][want_count[line]] = value;
        want_count[line]++;
    endtask

    task automatic reference();
        real fall, tap;
        int  kept;

        fall = rise + HIGH;
        tap = delay_ns;
        for (int line = 0; line < CONTROLS; line++) want_count[line] = 0;

        if (kind != IDLE) begin
            want(PRE_B, rise, 1'b1);
            want(PRE_B, fall + 3 * tap, 1'b0);
            want(WLEN, rise + tap, 1'b1);
        end
        if (kind == READ) begin
            want(WLEN, rise + 3 * tap, 1'b0);
            want(RDEN, rise + tap, 1'b1);
            want(RDEN, fall, 1'b0);
        end
        if (kind == WRITE) begin
            want(WLEN, fall, 1'b0);
            want(WE, rise, 1'b1);
            want(WE, fall + 2 * tap, 1'b0);
            if (assisted) begin
                want(BOOST, rise + 3 * tap, 1'b1);
                want(BOOST, fall + tap, 1'b0);
            end
        end

        if (reset_at > rise) begin
            for (int line = 0; line < CONTROLS; line++) begin
                kept = 0;
                while (kept < want_count[line] && want_time[line][kept] < reset_at) kept++;
                want_count[line] = kept;
                if (kept > 0 && want_value[line][kept - 1] === 1'b1) want(line, reset_at, 1'b0);
            end
        end
    endtask

    // JUDGING A PERIOD
    function automatic real first_edge(input int line, input logic value);
        for (int i = 0; i < edge_count[line] && i < MAX_EDGES; i++)
            if (edge_value[line][i] === value) return edge_time[line][i];
        return -1.0;
    endfunction

    task automatic check_order(input int early_line, input logic early_value,
                          input int late_line, input logic late_value);
        real early, late;
        early = first_edge(early_line, early_value);
        late = first_edge(late_line, late_value);
        check(early >= 0 && late >= 0 && late > early + TOLERANCE,
              $sformatf("%s: %s %s at %0.3f ns is not before %s %s at %0.3f ns",
                        kind_name(kind, assisted),
                        line_name(early_line), early_value ? "rise" : "fall", early - rise,
                        line_name(late_line), late_value ? "rise" : "fall", late - rise));
    endtask

    task automatic judge_bus_bit(input string name, input int bit_index, input logic before_value,
                                 input logic registered, input int changes, input real changed_at);
        logic after_reset;
        int   expected;
        real  expected_at;

        after_reset = (reset_at > rise) ? 1'b0 : registered;
        expected = (registered !== before_value) + (after_reset !== registered);
        expected_at = (after_reset !== registered) ? reset_at : rise;
        check(changes == expected && (changes == 0 || near(changed_at, expected_at)),
              $sformatf("%s: %s[%0d] changed %0d times, last at %0.3f ns, expected %0d",
                        kind_name(kind, assisted), name, bit_index, changes, changed_at - rise, expected));
    endtask

    task automatic judge_period();
        for (int line = 0; line < CONTROLS; line++) begin
            check(edge_count[line] == want_count[line],
                  $sformatf("%s: %s has %0d edges, expected %0d",
                            kind_name(kind, assisted), line_name(line), edge_count[line], want_count[line]));
            if (edge_count[line] == want_count[line])
                for (int i = 0; i < want_count[line]; i++)
                    check(edge_value[line][i] === want_value[line][i] &&
                          near(edge_time[line][i], want_time[line][i]),
                          $sformatf("%s: %s edge %0d to %b at %0.3f ns, expected %b at %0.3f ns",
                                    kind_name(kind, assisted), line_name(line), i,
                                    edge_value[line][i], edge_time[line][i] - rise,
                                    want_value[line][i], want_time[line][i] - rise));
        end

        check({pre_b, wlen, we, boost, rden} === 5'b00000,
              $sformatf("%s: controls %b at the end of the period", kind_name(kind, assisted),
                        {pre_b, wlen, we, boost, rden}));

        // Edge order
        if (reset_at < rise && kind == WRITE) begin
            check_order(PRE_B, 1'b1, WLEN, 1'b1);
            check_order(WE, 1'b1, WLEN, 1'b1);
            check_order(WLEN, 1'b0, WE, 1'b0);
            check_order(WE, 1'b0, PRE_B, 1'b0);
            if (assisted) begin
                check_order(WLEN, 1'b1, BOOST, 1'b1);
                check_order(BOOST, 1'b1, WLEN, 1'b0);
                check_order(WLEN, 1'b0, BOOST, 1'b0);
                check_order(BOOST, 1'b0, WE, 1'b0);
            end
        end
        if (reset_at < rise && kind == READ) begin
            check_order(PRE_B, 1'b1, WLEN, 1'b1);
            check_order(PRE_B, 1'b1, RDEN, 1'b1);
            check_order(WLEN, 1'b0, RDEN, 1'b0);
            check_order(RDEN, 1'b0, PRE_B, 1'b0);
        end

        // Address and data
        for (int i = 0; i < 4; i++)
            judge_bus_bit("al", i, al_before[i], al_registered[i], al_changes[i], al_changed_at[i]);
        for (int i = 0; i < 16; i++)
            judge_bus_bit("dl", i, dl_before[i], dl_registered[i], dl_changes[i], dl_changed_at[i]);
        check(al === ((reset_at > rise) ? 4'd0 : al_registered),
              $sformatf("%s: al %h, expected %h", kind_name(kind, assisted), al, al_registered));
        check(dl === ((reset_at > rise) ? 16'd0 : dl_registered),
              $sformatf("%s: dl %h, expected %h", kind_name(kind, assisted), dl, dl_registered));
    endtask

    task automatic clear_period();
        for (int line = 0; line < CONTROLS; line++) edge_count[line] = 0;
        for (int i = 0; i < 4; i++) al_changes[i] = 0;
        for (int i = 0; i < 16; i++) dl_changes[i] = 0;
        al_before = al;
        dl_before = dl;
    endtask

    // The inputs never move at a rising edge, so reading them here is free of races.
    initial forever begin
        @(posedge clk);
        rise = $realtime;
        if (rst_n !== 1'b1 || cen !== 1'b0) kind = IDLE;
        else if (wen === 1'b0)              kind = WRITE;
        else                                kind = READ;
        assisted = kind == WRITE && assist === 1'b1;
        al_registered = (kind == IDLE) ? al_before : a;
        dl_registered = (kind == WRITE) ? d : dl_before;

        #(WINDOW_END);
        if (checking) begin
            reference();
            judge_period();
        end
        clear_period();
    end

    // BOOST AGAINST THE WORDLINE
    // A kick released under an open wordline lifts the bitline with the cell connected. Falling in
    // the same time step as WLEN counts as a failure too, because delta order decides it. A reset
    // drops both at once and abandons the write, so the reference model alone judges that case.
    real wlen_fell_at = -1.0;

    always @(negedge wlen) wlen_fell_at = $realtime;

    always @(negedge boost)
        if (checking && rst_n === 1'b1)
            check(wlen === 1'b0 && wlen_fell_at < $realtime - TOLERANCE,
                  $sformatf("%s: boost fell with wlen high or falling", kind_name(kind, assisted)));

    always @(posedge boost)
        if (checking)
            check(kind == WRITE && assisted,
                  $sformatf("%s: boost rose", kind_name(kind, assisted)));

    // RUNT ACCESSES
    // The clock gates' latches are shut while clk is high, so a reset asserted and released inside
    // one high phase lets the access start again from its reset registers. No minimum RST_N width
    // is specified, so such pulses are counted apart from the failures.
    bit runt_watch = 1'b0;
    bit runt_seen;
    int runt_accesses = 0;

    always @(posedge pre_b or posedge wlen or posedge we or posedge boost or posedge rden)
        if (runt_watch) runt_seen = 1'b1;

    // STIMULUS
    task automatic next_access(input real offset, input logic [2:0] mode);
        @(posedge clk);
        #(offset);
        {cen, wen, assist} = mode;
        a = $random(seed);
        d = $random(seed);
    endtask

    task automatic reset_macro();
        @(posedge clk);
        #(2.0);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(INPUT_OFFSET);
        rst_n = 1'b1;
    endtask

    real delays [2] = '{0.45, 0.68};
    real offsets [$];

    initial begin
        rst_n = 1'bx;
        {cen, wen, assist} = 3'b110;
        a = 4'd0;
        d = 16'd0;
        reset_at = 0.0;

        foreach (delays[index]) begin
            set_delay(delays[index]);
            reset_macro();
            checking = 1'b1;

            // Every ordered pair of {cen, wen, assist}
            for (int first = 0; first < 8; first++)
                for (int second = 0; second < 8; second++) begin
                    next_access(INPUT_OFFSET, first[2:0]);
                    next_access(INPUT_OFFSET, second[2:0]);
                end

            // All inputs moved through the period
            for (int step = 1; step < 80; step++)
                next_access(0.25 * step, 3'($random(seed)));

            // ASSIST moved through every point of an access
            offsets.delete();
            for (int step = 0; step < 200; step++) offsets.push_back(0.05 + 0.1 * step);
            for (int taps = 1; taps <= 3; taps++) offsets.push_back(taps * delays[index]);
            for (int taps = 0; taps <= 3; taps++) offsets.push_back(HIGH + taps * delays[index]);
            foreach (offsets[step]) next_access(offsets[step], {2'b00, !assist});
            foreach (offsets[step]) next_access(offsets[step], {2'b01, !assist});
            foreach (offsets[step]) next_access(offsets[step], {1'b0, step[0], !assist});

            // Reset asserted at points of an access, released in either phase a period later
            for (int step = 0; step < 40; step++) begin
                next_access(INPUT_OFFSET, step[0] ? 3'b011 : 3'b001);
                @(posedge clk);
                #(0.1 + 0.5 * step);
                rst_n = 1'b0;
                @(posedge clk);
                #(step[1] ? INPUT_OFFSET : 5.0);
                rst_n = 1'b1;
            end

            checking = 1'b0;
            next_access(INPUT_OFFSET, 3'b110);

            // Reset pulses inside one high phase
            for (int step = 0; step < 8; step++) begin
                next_access(INPUT_OFFSET, step[0] ? 3'b011 : 3'b001);
                @(posedge clk);
                #(0.2 + 1.2 * step);
                rst_n = 1'b0;
                #(0.6);
                rst_n = 1'b1;
                runt_watch = 1'b1;
                runt_seen = 1'b0;
                #(WINDOW_END - 0.8 - 1.2 * step);
                runt_watch = 1'b0;
                runt_accesses += runt_seen;
            end
            next_access(INPUT_OFFSET, 3'b110);

            $display("D %0.2f ns: %0d checks, %0d failed so far", delays[index], checks, failures);
        end

        if (checks < LEAST_CHECKS) begin
            $display("FAIL: only %0d checks ran", checks);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("runt_accesses = %0d", runt_accesses);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "time-out");
    end

endmodule
