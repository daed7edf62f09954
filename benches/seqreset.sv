// Reset test of the frame sequencer from unknown register and input states.
`timescale 1ns/1ps

module seqreset;

    // Each case has a sequencer of its own, so every case starts from unknown registers.
    localparam int CASES = 8;
    localparam int OUTPUTS = 7;
    localparam real RUN = 2500.0;  // ns after the release, READY and several frames

    logic [CASES-1:0] clk = 'x;
    logic [CASES-1:0] pd = 'x;
    logic [CASES-1:0] biasok = 'x;
    logic [CASES-1:0] decision = 'x;
    wire [CASES-1:0] settle, rst, sample, strobe, ready, flag, hit;

    for (genvar index = 0; index < CASES; index++) begin : cases
        alkid_seq sequencer (
            .clk(clk[index]), .pd(pd[index]), .biasok(biasok[index]), .decision(decision[index]),
            .settle(settle[index]), .rst(rst[index]), .sample(sample[index]), .strobe(strobe[index]),
            .ready(ready[index]), .flag(flag[index]), .hit(hit[index]));
    end

    // STATE OF EACH CASE
    // 0 before the reset, 1 in reset, 2 released with defined inputs, 3 done
    int stage [CASES];
    string label [CASES];
    bit seen [CASES][2][OUTPUTS];
    bit ready_seen [CASES];
    int finished = 0;
    int unknown_outputs = 0;

    function automatic string output_name(input int index);
        case (index)
            0: return "SETTLE";
            1: return "RST";
            2: return "SAMPLE";
            3: return "STROBE";
            4: return "READY";
            5: return "FLAG";
            default: return "HIT";
        endcase
    endfunction

    function automatic logic output_of(input int which, input int index);
        case (index)
            0: return settle[which];
            1: return rst[which];
            2: return sample[which];
            3: return strobe[which];
            4: return ready[which];
            5: return flag[which];
            default: return hit[which];
        endcase
    endfunction

    // CHECK
    // Every output of every case 0.5 ns past each whole nanosecond; inputs change on whole
    // nanoseconds. An output counts once in each stage where it is ever unknown.
    initial begin
        #0.5;
        forever begin
            for (int which = 0; which < CASES; which++) begin
                if (stage[which] == 1 || stage[which] == 2) begin
                    for (int index = 0; index < OUTPUTS; index++) begin
                        logic value;
                        value = output_of(which, index);
                        if (value !== 1'b0 && value !== 1'b1 && !seen[which][stage[which] - 1][index]) begin
                            seen[which][stage[which] - 1][index] = 1'b1;
                            unknown_outputs++;
                            $display("unknown: %0.1f ns, %0s, %0s: %0s is %b", $realtime, label[which],
                                     stage[which] == 1 ? "in reset" : "after the release", output_name(index), value);
                        end
                    end
                end
                if (stage[which] == 2 && ready[which] === 1'b1) ready_seen[which] = 1'b1;
            end
            #1;
        end
    end

    // STIMULUS
    // While held, CLK and DECISION step through X, 0 and 1, and the input that does not hold the
    // reset does too.
    int seed = 11;

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0: return 1'bx;
            1: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    task automatic hold(input int which, input real span, input bit by_pd, input bit by_biasok);
        repeat (int'(span / 3.0)) begin
            clk[which] = any_level();
            decision[which] = any_level();
            if (!by_pd) pd[which] = any_level();
            if (!by_biasok) biasok[which] = any_level();
            #3;
        end
    endtask

    // Defined inputs after the release, with a decision that changes once a cycle between edges.
    task automatic run(input int which);
        stage[which] = 2;
        fork
            repeat (int'(RUN / 20.0)) begin
                #10 clk[which] = 1'b1;
                #10 clk[which] = 1'b0;
            end
            repeat (int'(RUN / 20.0)) begin
                #7 decision[which] = $random(seed);
                #13;
            end
        join
        stage[which] = 3;
        finished++;
    endtask

    task automatic define(input int which);
        clk[which] = 1'b0;
        decision[which] = 1'b0;
    endtask

    // CASES
    initial begin
        // PD from X to high, with BIASOK unknown before and during the reset
        label[0] = "reset by PD";
        #7 pd[0] = 1'b1;
        stage[0] = 1;
        hold(0, 150.0, 1'b1, 1'b0);
        define(0);
        biasok[0] = 1'b1;
        #5 pd[0] = 1'b0;
        run(0);
    end

    initial begin
        // A low BIASOK, with PD unknown before and during the reset
        label[1] = "reset by a low BIASOK";
        #9 biasok[1] = 1'b0;
        stage[1] = 1;
        hold(1, 150.0, 1'b0, 1'b1);
        define(1);
        pd[1] = 1'b0;
        #5 biasok[1] = 1'b1;
        run(1);
    end

    initial begin
        // Both at once, BIASOK released first
        label[2] = "reset by PD and BIASOK, BIASOK released first";
        #11 pd[2] = 1'b1;
        biasok[2] = 1'b0;
        stage[2] = 1;
        hold(2, 150.0, 1'b1, 1'b1);
        define(2);
        biasok[2] = 1'b1;
        hold(2, 30.0, 1'b1, 1'b1);
        define(2);
        #5 pd[2] = 1'b0;
        run(2);
    end

    initial begin
        // Both at once, PD released first
        label[3] = "reset by PD and BIASOK, PD released first";
        #13 pd[3] = 1'b1;
        biasok[3] = 1'b0;
        stage[3] = 1;
        hold(3, 150.0, 1'b1, 1'b1);
        define(3);
        pd[3] = 1'b0;
        hold(3, 30.0, 1'b0, 1'b1);
        define(3);
        pd[3] = 1'b0;
        #5 biasok[3] = 1'b1;
        run(3);
    end

    initial begin
        // BIASOK low first, PD high later, BIASOK back to X while PD holds
        label[4] = "reset by a low BIASOK, then PD";
        #6 biasok[4] = 1'b0;
        stage[4] = 1;
        hold(4, 60.0, 1'b0, 1'b1);
        pd[4] = 1'b1;
        hold(4, 90.0, 1'b1, 1'b0);
        define(4);
        biasok[4] = 1'b1;
        #5 pd[4] = 1'b0;
        run(4);
    end

    initial begin
        // A running clock from the start, registers unknown, then PD
        label[5] = "reset by PD with the clock running";
        fork
            repeat (20) begin
                #10 clk[5] = 1'b1;
                #10 clk[5] = 1'b0;
            end
            begin
                #23 pd[5] = 1'b1;
                stage[5] = 1;
                #100 decision[5] = 1'b0;
                biasok[5] = 1'b1;
            end
        join
        #5 pd[5] = 1'b0;
        run(5);
    end

    initial begin
        // A PD pulse of 2 ns
        label[6] = "reset by a 2 ns PD pulse";
        #15 biasok[6] = 1'b1;
        clk[6] = 1'b0;
        decision[6] = 1'b0;
        #2 pd[6] = 1'b1;
        stage[6] = 1;
        #2 pd[6] = 1'b0;
        run(6);
    end

    initial begin
        // CLK and DECISION step to X as PD rises
        label[7] = "reset by PD as CLK and DECISION turn unknown";
        clk[7] = 1'b1;
        decision[7] = 1'b1;
        biasok[7] = 1'b1;
        #19 pd[7] = 1'b1;
        clk[7] = 1'bx;
        decision[7] = 1'bx;
        biasok[7] = 1'bx;
        stage[7] = 1;
        hold(7, 120.0, 1'b1, 1'b0);
        define(7);
        biasok[7] = 1'b1;
        #5 pd[7] = 1'b0;
        run(7);
    end

    // END
    // A case whose READY never rose did not run its frames. Unless an output was already seen
    // unknown, the figure is left out, so that the test fails as one that could not run.
    int missing = 0;

    initial begin
        wait (finished == CASES);
        for (int which = 0; which < CASES; which++) begin
            if (!ready_seen[which]) begin
                $display("fail: %0s: READY never rose after the release", label[which]);
                missing++;
            end
        end
        if (missing == 0 || unknown_outputs > 0) $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
