// Window voltages of the model against tone amplitude, read as the model bench and records need them.
`timescale 1ns/1ps

module window_tb;

    parameter real G = 2.5, KN = 266e-6, KP = 266e-6, DVN = 0.0, DVP = 0.0, IRES = 0.0, VINJ = 0.0;
    parameter real VSAT = 1.0e3, IU = 0.25e-6, CINT = 6.0e-12, VOS = 0.0;
    parameter real FREQ = 25e6;
    parameter integer CODE = 0;

    logic clk = 1'b0, pd = 1'b0, biasok = 1'b1;
    real tone_rms = 0.0, tone_start = 1.0e9;
    logic settle, rst, sample, strobe, ready, flag, hit, decision;
    real window_v;

    alkid_model #(.G(G), .KN(KN), .KP(KP), .DVN(DVN), .DVP(DVP), .IRES(IRES), .VINJ(VINJ), .VSAT(VSAT),
                  .IU(IU), .CINT(CINT), .VOS(VOS)) model (
        .clk(clk), .pd(pd), .biasok(biasok), .thr(4'(CODE)),
        .tone_rms(tone_rms), .tone_hz(FREQ), .tone_start(tone_start), .tone_phase(3.14159265358979 / 4.0),
        .tone_shape(0), .settle(settle), .rst(rst), .sample(sample), .strobe(strobe), .ready(ready),
        .flag(flag), .hit(hit), .decision(decision), .window_v(window_v));

    always #10 clk = ~clk;

    // AMPLITUDES
    // Given as +amplitudes=30,45,... in mV rms. Each is held for two windows, which open at
    // opposite phases of the 25 MHz tone as the chain's windows do.
    string text, item;
    real amplitudes[$];
    real first;
    integer position, start;

    initial begin
        if (!$value$plusargs("amplitudes=%s", text)) begin
            $display("error: no +amplitudes");
            $finish;
        end
        start = 0;
        for (position = 0; position <= text.len(); position++) begin
            if (position == text.len() || text[position] == 8'h2c) begin
                item = text.substr(start, position - 1);
                amplitudes.push_back(item.atoreal());
                start = position + 1;
            end
        end

        // Power-down and a low BIASOK from 5 ns, so the reset has an edge after time zero
        #5 pd = 1'b1;
        biasok = 1'b0;
        #100 biasok = 1'b1;
        #40 pd = 1'b0;
        // The first window after READY is nine cycles long and discarded.
        wait (ready);
        @(posedge strobe);
        @(negedge rst);
        tone_start = $realtime;
        foreach (amplitudes[index]) begin
            tone_rms = amplitudes[index] * 1e-3;
            @(posedge strobe);
            #1 first = window_v;
            @(posedge strobe);
            #1 $display("amplitude_mv = %0.3f window0_v = %0.6e window1_v = %0.6e", amplitudes[index], first, window_v);
            @(negedge rst);
        end
        $finish;
    end

endmodule
