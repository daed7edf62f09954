// Long records of the model: false wakes, trip against frequency and code, window against level.
`timescale 1ns/1ps

module records_tb;

    parameter real G = 2.5, KN = 266e-6, KP = 266e-6, DVN = 0.0, DVP = 0.0, IRES = 0.0, VINJ = 0.0;
    parameter real VSAT = 1.0e3, IU = 0.25e-6, CINT = 6.0e-12, VOS = 0.0, NOISE = 0.0;
    parameter integer SEED = 1;
    parameter real STEP = 0.25;

    localparam real PI = 3.14159265358979;
    localparam integer PHASES = 8;

    logic clk = 1'b0, pd = 1'b0, biasok = 1'b1;
    logic [3:0] thr = 4'd8;
    real tone_rms = 0.0, tone_hz = 25e6, tone_start = 0.0, tone_phase = 0.0;
    integer tone_shape = 0;
    logic settle, rst, sample, strobe, ready, flag, hit, decision;
    real window_v;

    alkid_model #(.G(G), .KN(KN), .KP(KP), .DVN(DVN), .DVP(DVP), .IRES(IRES), .VINJ(VINJ), .VSAT(VSAT),
                  .IU(IU), .CINT(CINT), .VOS(VOS), .NOISE(NOISE), .SEED(SEED), .STEP(STEP)) model (
        .clk(clk), .pd(pd), .biasok(biasok), .thr(thr),
        .tone_rms(tone_rms), .tone_hz(tone_hz), .tone_start(tone_start), .tone_phase(tone_phase),
        .tone_shape(tone_shape), .settle(settle), .rst(rst), .sample(sample), .strobe(strobe),
        .ready(ready), .flag(flag), .hit(hit), .decision(decision), .window_v(window_v));

    always #10 clk = ~clk;

    // ONE WINDOW
    // The tone is restarted as each window opens, so every window sees the phase asked for.
    task automatic judge(input real rms, input real hz, input real phase, output real volts);
        @(negedge rst);
        tone_rms = rms;
        tone_hz = hz;
        tone_phase = phase;
        tone_start = $realtime;
        @(posedge strobe);
        #1 volts = window_v;
    endtask

    // Amplitude at which the window passes the latch offset, by bisection over 1 to 400 mV rms.
    // Zero means that the window passes it with no tone, as at code 0.
    task automatic trip(input real hz, input real phase, output real rms);
        real low, high, middle, volts;
        integer step;
        low = 1e-3;
        high = 0.4;
        judge(0.0, hz, phase, volts);
        if (volts > VOS) begin
            rms = 0.0;
            return;
        end
        for (step = 0; step < 24; step++) begin
            middle = $sqrt(low * high);
            judge(middle, hz, phase, volts);
            if (volts > VOS) high = middle;
            else low = middle;
        end
        rms = $sqrt(low * high);
    endtask

    task automatic trip_span(input real hz, output real least, output real most);
        real rms;
        integer phase;
        least = 1.0;
        most = 0.0;
        for (phase = 0; phase < PHASES; phase++) begin
            trip(hz, 2.0 * PI * phase / PHASES, rms);
            if (rms < least) least = rms;
            if (rms > most) most = rms;
        end
    endtask

    string record;
    integer frames, hits, wakes, frame, code, step;
    real least, most, hz, rms, volts, other;
    logic previous;

    initial begin
        if (!$value$plusargs("record=%s", record)) record = "";

        // Power-down and a low BIASOK from 5 ns, so the reset has an edge after time zero
        #5 pd = 1'b1;
        biasok = 1'b0;
        #100 biasok = 1'b1;
        #40 pd = 1'b0;
        wait (ready);
        @(posedge strobe);

        if (record == "frequency") begin
            thr = 4'd8;
            for (step = 0; step <= 20; step++) begin
                hz = 5e6 * (20.0 ** (step / 20.0));
                trip_span(hz, least, most);
                $display("record = frequency hz = %0.4e trip_low_mv = %0.4f trip_high_mv = %0.4f", hz, least * 1e3, most * 1e3);
            end
        end else if (record == "code") begin
            for (code = 0; code < 16; code++) begin
                thr = code[3:0];
                trip_span(25e6, least, most);
                $display("record = code code = %0d trip_low_mv = %0.4f trip_high_mv = %0.4f", code, least * 1e3, most * 1e3);
            end
        end else if (record == "level") begin
            for (code = 0; code <= 8; code = code + 8) begin
                thr = code[3:0];
                for (step = 0; step <= 28; step++) begin
                    rms = 10e-3 + 5e-3 * step;
                    judge(rms, 25e6, PI / 4.0, volts);
                    judge(rms, 25e6, 5.0 * PI / 4.0, other);
                    $display("record = level code = %0d rms_mv = %0.1f window_mv = %0.5f", code, rms * 1e3, (volts + other) / 2.0 * 1e3);
                end
            end
        end else if (record == "latency") begin
            // A burst of 80 mV rms starts at each offset within a frame, two frames after READY,
            // and the latency runs to FLAG. PD clears FLAG between bursts.
            thr = 4'd8;
            for (step = 0; step < 3; step++) begin
                hz = 20e6 + 5e6 * step;
                for (frame = 0; frame < 18; frame++) begin
                    tone_rms = 0.0;
                    pd = 1'b1;
                    #100 pd = 1'b0;
                    wait (ready);
                    @(posedge strobe);
                    @(posedge strobe);
                    @(negedge rst);
                    #(10.0 * frame) begin
                        tone_hz = hz;
                        tone_phase = 0.0;
                        tone_start = $realtime;
                        tone_rms = 80e-3;
                    end
                    other = $realtime;
                    wait (flag);
                    $display("record = latency hz = %0.4e offset_ns = %0d latency_ns = %0.2f", hz, 10 * frame, $realtime - other);
                end
            end
        end else if (record == "false_wake") begin
            // Free-running frames at 30 mV rms and code 8. A wake is two consecutive hits, which
            // is what raises FLAG; FLAG itself holds until PD, so the record counts the pairs.
            thr = 4'd8;
            tone_rms = 30e-3;
            tone_hz = 25e6;
            tone_start = $realtime;
            if (!$value$plusargs("frames=%d", frames)) frames = 1000000;
            hits = 0;
            wakes = 0;
            previous = 1'b0;
            for (frame = 0; frame < frames; frame++) begin
                @(posedge strobe);
                #1;
                if (decision) hits++;
                if (decision && previous) wakes++;
                previous = decision;
            end
            $display("record = false_wake frames = %0d hits = %0d wakes = %0d", frames, hits, wakes);
        end else begin
            $display("error: +record must be level, code, frequency, latency or false_wake");
        end
        $finish;
    end

endmodule
