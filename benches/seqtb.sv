// Self-checking testbench of the frame sequencer inside the real-number model.
`timescale 1ns/1ps

module seqtb;

    // MODEL
    // The model's own values, given again because the expected window voltage uses them.
    localparam real G      = 2.5;
    localparam real K      = 266e-6;
    localparam real IU     = 0.25e-6;
    localparam real CINT   = 6.0e-12;
    localparam real TONE_HZ = 25e6;      // a window of 160 or 180 ns holds whole half periods
    localparam int  FRAME  = 9;          // cycles
    localparam real PERIOD = 20.0;       // ns
    localparam real MARGIN = 5e-3;       // drawn windows stay this far from the trip, V
    localparam real LARGE  = 0.12;       // V rms
    localparam int  MAIN_CODE = 8;
    localparam int  PRINTED = 400;       // failure messages printed before the rest are only counted

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic biasok = 1'b1;
    logic [3:0] thr = 4'(MAIN_CODE);
    real tone_rms = 0.0;
    logic settle, rst, sample, strobe, ready, flag, hit, decision;
    real window_v;

    alkid_model #(.G(G), .KN(K), .KP(K), .DVN(0.0), .DVP(0.0), .IRES(0.0), .IU(IU), .CINT(CINT),
                  .VOS(0.0), .NOISE(0.0)) model (
        .clk(clk), .pd(pd), .biasok(biasok), .thr(thr),
        .tone_rms(tone_rms), .tone_hz(TONE_HZ), .tone_start(0.0), .tone_phase(0.7), .tone_shape(0),
        .settle(settle), .rst(rst), .sample(sample), .strobe(strobe), .ready(ready), .flag(flag),
        .hit(hit), .decision(decision), .window_v(window_v));

    always #(PERIOD / 2) clk = ~clk;

    // BOOKKEEPING
    int failures = 0;
    int ready_edges;
    string scenario = "start";
    bit checking = 1'b0;
    int seed = 7;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED)
            $display("fail: %0.1f ns, %s: %s", $realtime, scenario, message);
        else if (failures == PRINTED + 1)
            $display("fail: further failures are counted and not printed");
    endtask

    // REFERENCE
    // Expected outputs from the frame as the architecture gives it, counted in CLK edges since
    // the release. PD and BIASOK change only between clock edges, so every edge is unambiguous.
    logic held;
    assign held = pd | ~biasok;

    int edges;               // rising CLK edges since the release
    int closed;              // windows closed since READY, the first is discarded
    real expected_v;         // window voltage of the window that closed last
    bit last_decision;
    bit previous_decision;
    bit expected_hit;
    bit expected_flag;
    real released_at;
    event window_closed;

    function automatic real expected_window(input real rms, input int code, input real length);
        return (0.5 * K * G * G * rms * rms - code * IU) * length * 1e-9 / CINT;
    endfunction

    function automatic int cycle();
        return edges - ready_edges;
    endfunction

    always @(posedge held) begin
        edges = 0;
        closed = 0;
        expected_hit = 1'b0;
        expected_flag = 1'b0;
        last_decision = 1'b0;
        previous_decision = 1'b0;
    end

    always @(negedge held) released_at = $realtime;

    always @(posedge clk) begin
        if (checking && !held) begin
            edges++;

            // Window closes at the strobe
            if (cycle() >= FRAME && cycle() % FRAME == 0) begin
                expected_v = expected_window(tone_rms, thr, closed == 0 ? 180.0 : 160.0);
                previous_decision = last_decision;
                last_decision = expected_v > 0.0;
                closed++;
                -> window_closed;
            end

            // HIT and FLAG one edge later
            if (cycle() > FRAME && cycle() % FRAME == 1 && closed >= 2) begin
                expected_hit = last_decision;
                if (closed >= 3 && last_decision && previous_decision) expected_flag = 1'b1;
            end
        end
    end

    function automatic string where();
        if (held) return "in reset";
        if (cycle() < 0) return $sformatf("settling, edge %0d after the release", edges);
        return $sformatf("cycle %0d after READY (frame cycle %0d, %0s half), %0d windows closed",
                         cycle(), cycle() % FRAME, clk ? "first" : "second", closed);
    endfunction

    // OUTPUT CHECK
    // Every output against the reference, 0.5 ns past each whole nanosecond. A mismatch counts
    // once when it begins.
    localparam int OUTPUTS = 7;
    bit mismatch [OUTPUTS];

    function automatic string output_name(input int index);
        case (index)
            0: return "READY";
            1: return "SETTLE";
            2: return "STROBE";
            3: return "RST";
            4: return "SAMPLE";
            5: return "HIT";
            default: return "FLAG";
        endcase
    endfunction

    task automatic compare(input int index, input logic got, input logic wanted);
        if (got !== wanted) begin
            if (!mismatch[index])
                fail($sformatf("%s is %b, expected %b (%s)", output_name(index), got, wanted, where()));
            mismatch[index] = 1'b1;
        end else begin
            mismatch[index] = 1'b0;
        end
    endtask

    initial begin
        #0.5;
        forever begin
            if (checking) begin
                bit ready_wanted, frame_end;
                ready_wanted = !held && cycle() >= 0;
                frame_end = ready_wanted && cycle() >= FRAME && cycle() % FRAME == 0;
                compare(0, ready, ready_wanted);
                compare(1, settle, !ready_wanted);
                compare(2, strobe, frame_end && clk);
                compare(3, rst, !ready_wanted || (frame_end && !clk));
                compare(4, sample, !ready_wanted || (frame_end && !clk));
                compare(5, hit, !held && expected_hit);
                compare(6, flag, !held && expected_flag);
            end
            #1;
        end
    end

    // LATCH DECISION
    int discarded_hits = 0;
    int flag_rises = 0;
    int split_hits = 0;      // hit, miss, hit without a FLAG

    bit [2:0] recent;

    always @(window_closed) begin
        #0.5;
        if (window_v > expected_v + 0.005 * (expected_v < 0 ? -expected_v : expected_v) + 0.2e-3
            || window_v < expected_v - 0.005 * (expected_v < 0 ? -expected_v : expected_v) - 0.2e-3)
            fail($sformatf("model window voltage %0.5f V, expected %0.5f V (window %0d after READY)",
                           window_v, expected_v, closed - 1));
        if (decision !== last_decision)
            fail($sformatf("latch decision %b, expected %b (window %0d after READY, %0.5f V)",
                           decision, last_decision, closed - 1, expected_v));
        if (closed == 1 && last_decision) discarded_hits++;
        if (closed >= 2) begin
            recent = {recent[1:0], last_decision};
            if (closed >= 4 && recent == 3'b101 && !expected_flag) split_hits++;
        end else begin
            recent = 3'b000;
        end
    end

    always @(posedge expected_flag) flag_rises++;

    // READY COUNT
    always @(posedge ready) begin
        if (checking && !held && edges != ready_edges)
            fail($sformatf("READY rose %0d CLK edges after the release at %0.1f ns, expected %0d",
                           edges, released_at, ready_edges));
    end

    always @(negedge settle) begin
        if (checking && !held && edges != ready_edges)
            fail($sformatf("SETTLE fell %0d CLK edges after the release at %0.1f ns, expected %0d",
                           edges, released_at, ready_edges));
    end

    // FRAME TIMES
    // Edges of STROBE and RST against the previous ones, within one run from READY.
    real ready_at = -1.0;
    real strobe_rose = -1.0;
    real rst_rose = -1.0;
    real rst_fell = -1.0;

    function automatic bit running(input real since);
        return checking && !held && ready && since >= ready_at && ready_at >= released_at;
    endfunction

    function automatic bit near(input real value, input real target);
        return value > target - 0.01 && value < target + 0.01;
    endfunction

    always @(posedge ready) ready_at = $realtime;

    always @(posedge strobe) begin
        if (running(rst_fell) && !near($realtime - rst_fell, rst_fell == ready_at ? 180.0 : 160.0))
            fail($sformatf("STROBE rose %0.1f ns after RST fell, expected %0.1f ns",
                           $realtime - rst_fell, rst_fell == ready_at ? 180.0 : 160.0));
        if (running(strobe_rose) && !near($realtime - strobe_rose, FRAME * PERIOD))
            fail($sformatf("STROBE rose %0.1f ns after the previous STROBE, expected %0.1f ns",
                           $realtime - strobe_rose, FRAME * PERIOD));
        strobe_rose = $realtime;
    end

    always @(negedge strobe) begin
        if (running(strobe_rose) && !near($realtime - strobe_rose, PERIOD / 2))
            fail($sformatf("STROBE lasted %0.1f ns, expected %0.1f ns", $realtime - strobe_rose, PERIOD / 2));
    end

    always @(posedge rst) begin
        if (running(strobe_rose) && !near($realtime - strobe_rose, PERIOD / 2))
            fail($sformatf("dump began %0.1f ns after STROBE rose, expected %0.1f ns",
                           $realtime - strobe_rose, PERIOD / 2));
        rst_rose = $realtime;
    end

    always @(negedge rst) begin
        if (running(rst_rose) && !near($realtime - rst_rose, PERIOD / 2))
            fail($sformatf("dump lasted %0.1f ns, expected %0.1f ns", $realtime - rst_rose, PERIOD / 2));
        if (running(rst_rose) && !near($realtime - strobe_rose, PERIOD))
            fail($sformatf("RST fell %0.1f ns after STROBE rose, expected %0.1f ns",
                           $realtime - strobe_rose, PERIOD));
        rst_fell = $realtime;
    end

    always @(sample) begin
        if (checking && sample !== rst) fail($sformatf("SAMPLE is %b while RST is %b", sample, rst));
    end

    // CLOCK GATE
    // In power-down the sequencer sees no clock edge and no output moves. The first time stamp
    // of PD is left out, because the gated clock may fall as PD rises.
    real pd_rose = -1.0;
    int gated_edges = 0;

    always @(posedge pd) pd_rose = $realtime;

    always @(model.sequencer.clk) begin
        if (checking && pd && $realtime > pd_rose) begin
            gated_edges++;
            if (gated_edges <= 4) fail("the sequencer's clock moved while PD was high");
        end
    end

    always @(ready or settle or strobe or rst or sample or hit or flag) begin
        if (checking && pd && $realtime > pd_rose) fail("an output moved while PD was high");
    end

    // STIMULUS
    // Each window's tone and code, set 2 ns after the strobe that closes the window before.
    real plan_rms [$];
    int plan_code [$];

    task automatic apply_next();
        tone_rms = plan_rms.size() ? plan_rms.pop_front() : 0.0;
        thr = 4'(plan_code.size() ? plan_code.pop_front() : MAIN_CODE);
    endtask

    // Icarus crashes on queues local to an automatic task, so the plans are built in module queues.
    real levels [$];
    int codes [$];

    task automatic plan();
        plan_rms = levels;
        plan_code = codes;
        apply_next();
    endtask

    task automatic plan_all(input real rms, input int windows);
        levels.delete();
        codes.delete();
        repeat (windows) begin
            levels.push_back(rms);
            codes.push_back(MAIN_CODE);
        end
        plan();
    endtask

    always @(window_closed) begin
        #2;
        if (!held) apply_next();
    end

    // One CLK cycle relative to READY (negative while settling), 5 ns into the half asked for.
    task automatic wait_cycle(input int target, input bit second_half);
        do begin
            @(posedge clk);
            #1;
        end while (held || cycle() != target);
        #(second_half ? 14 : 4);
    endtask

    task automatic wait_windows(input int count);
        while (held || closed < count) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Reset sources: 0 PD, 1 a low BIASOK, 2 both.
    function automatic string source_name(input int source);
        return source == 0 ? "PD" : source == 1 ? "BIASOK" : "PD and BIASOK";
    endfunction

    task automatic assert_reset(input int source);
        if (source != 1) pd = 1'b1;
        if (source != 0) biasok = 1'b0;
    endtask

    // PD falls only in the low half of CLK, because the gated clock would otherwise rise at the
    // very time stamp of the release and the two-flop count would depend on event order.
    task automatic release_reset(input int source, input bit pd_last);
        if (source == 2 && !pd_last) begin
            align_low();
            pd = 1'b0;
            #6;
            biasok = 1'b1;
        end else begin
            if (source == 2) begin
                biasok = 1'b1;
                #6;
            end
            if (source != 1) begin
                align_low();
                pd = 1'b0;
            end else begin
                biasok = 1'b1;
            end
        end
    endtask

    task automatic align_low();
        if (clk) begin
            @(negedge clk);
            #5;
        end
    endtask

    function automatic real draw_rms();
        case ($unsigned($random(seed)) % 8)
            0: return 0.0;
            1: return 0.025;
            2: return 0.035;
            3: return 0.042;
            4: return 0.058;
            5: return 0.07;
            6: return 0.09;
            default: return 0.12;
        endcase
    endfunction

    // SCENARIOS
    real rms;
    int code;
    int checked_releases = 0;

    initial begin
        ready_edges = 2 + model.sequencer.SETTLE_CYCLES;
        $display("note: READY is expected %0d CLK edges after the release", ready_edges);

        // Power-down with the clock running
        #5 scenario = "power-down with the clock running";
        pd = 1'b1;
        checking = 1'b1;
        #1000;

        // Settle count and frames with no tone at the main code
        scenario = "settle count and frames, no tone";
        plan_all(0.0, 8);
        release_reset(0, 1'b1);
        wait_windows(8);

        // A large tone in the discarded window alone
        scenario = "discarded window";
        #2 assert_reset(0);
        plan_all(LARGE, 1);
        #40 release_reset(0, 1'b1);
        wait_windows(5);

        // Large tone in the discarded window and one judged window
        scenario = "discarded window and one judged hit";
        #2 assert_reset(1);
        plan_all(LARGE, 2);
        #40 release_reset(1, 1'b0);
        wait_windows(6);

        // Hits in the discarded window and the two judged windows after it
        scenario = "two hits after the discarded window, then misses";
        #2 assert_reset(2);
        plan_all(LARGE, 3);
        #40 release_reset(2, 1'b1);
        wait_windows(14);

        // Hits split by misses, then two in a row, then misses with FLAG held
        scenario = "hits split by misses";
        #2 assert_reset(0);
        levels = '{0.0, LARGE, 0.0, 0.06, 0.03, LARGE, 0.0, 0.06, 0.0, 0.0, 0.07, LARGE, 0.0, 0.0, 0.0, 0.0, 0.06, 0.0};
        codes = {};
        foreach (levels[index]) codes.push_back(MAIN_CODE);
        plan();
        #40 release_reset(0, 1'b1);
        wait_windows(levels.size());

        // Random tones and codes, away from the trip by the margin
        scenario = "random tones and codes";
        #2 assert_reset(1);
        levels = {};
        codes = {};
        while (levels.size() < 60) begin
            rms = draw_rms();
            code = $unsigned($random(seed)) % 16;
            if (expected_window(rms, code, 160.0) > MARGIN || expected_window(rms, code, 160.0) < -MARGIN) begin
                levels.push_back(rms);
                codes.push_back(code);
            end
        end
        plan();
        #40 release_reset(1, 1'b1);
        wait_windows(levels.size());

        // Long power-down with FLAG high
        scenario = "power-down with FLAG high";
        #2 assert_reset(0);
        #2000;
        plan_all(0.0, 4);
        release_reset(0, 1'b1);
        wait_windows(4);

        // Reset while settling, at every edge and half
        #2 assert_reset(0);
        #40 release_reset(0, 1'b1);
        for (int source = 0; source < 3; source++) begin
            for (int position = 2; position < 2 * ready_edges; position++) begin
                wait_cycle(position / 2 - ready_edges, position % 2);
                scenario = $sformatf("reset by %s while settling, edge %0d, %0s half",
                                     source_name(source), position / 2, position % 2 ? "second" : "first");
                assert_reset(source);
                #(position % 3 == 0 ? 3 : 48);
                plan_all(LARGE, 6);
                release_reset(source, position % 4 < 2);
                scenario = {scenario, ", after the release"};
            end
        end

        // Reset at every cycle and half of the frame, with FLAG, HIT and the previous hit high
        for (int source = 0; source < 3; source++) begin
            for (int position = 0; position < 2 * FRAME; position++) begin
                for (int width = 0; width < 2; width++) begin
                    wait_cycle(4 * FRAME + position / 2, position % 2);
                    scenario = $sformatf("reset by %s at frame cycle %0d, %0s half, %0s",
                                         source_name(source), position / 2, position % 2 ? "second" : "first",
                                         width ? "long" : "short");
                    if (!expected_flag || !expected_hit) fail("FLAG and HIT are not expected high before the reset");
                    assert_reset(source);
                    #(width ? 48 : 3);
                    plan_all(LARGE, 8);
                    release_reset(source, position % 2 == 0);
                    scenario = {scenario, ", after the release"};
                    checked_releases++;
                end
            end
        end
        wait_windows(5);

        // Coverage of the named cases
        scenario = "coverage";
        if (discarded_hits < 2) fail($sformatf("only %0d discarded windows carried a hit", discarded_hits));
        if (split_hits < 2) fail($sformatf("only %0d hit, miss, hit sequences without FLAG", split_hits));
        if (flag_rises < 10) fail($sformatf("FLAG was expected to rise only %0d times", flag_rises));
        $display("note: %0d releases in the reset sweeps, %0d discarded hits, %0d split hits, %0d FLAG rises",
                 checked_releases, discarded_hits, split_hits, flag_rises);
        $display("failures = %0d", failures);
        $finish;
    end

    // Time limit
    initial begin
        #1_000_000;
        scenario = "time limit";
        fail("the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
