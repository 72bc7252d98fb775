`timescale 1ns / 1ps

module tb_wakeup_counter;

    localparam int TRIALS = 400;
    localparam int EDGES = 16;
    localparam realtime HIGH_TIME = 5ns;

    // releases near a clk_ref edge, in ps from its rising edge; 0 is in the
    // same time step, just after the edge
    int near_edge_offsets[10] = '{-500, -100, -1, 0, 1, 100, 500, 4999, 5000, 5001};

    logic clk_ref = 1'b0;
    logic pd;
    logic clk_ok;

    int seed = 1;
    int edges;
    int mismatches = 0;
    int checks = 0;
    int rises = 0;
    int expected_rises = 0;
    int pulses = 0;
    int near_edge = 0;
    int high_phase = 0;
    int powerdown_edges = 0;
    int stray_edges = 0;
    int runts = 0;
    int gated_edges = 0;
    realtime clk_ref_rise = 0;
    realtime gated_rise = 0;
    realtime pd_rise = 0;
    realtime released = 0;

    wakeup_counter dut (.clk_ref(clk_ref), .pd(pd), .clk_ok(clk_ok));

    // the rise time is noted before the edge, so every later process sees it
    always #5 begin
        if (!clk_ref)
            clk_ref_rise = $realtime;
        clk_ref = ~clk_ref;
    end

    // behavioural model
    // An edge counts only if it comes strictly after the release, and a release
    // in the same time step as the edge is made after it. The release time is
    // noted before pd moves, for the same reason as clk_ref's rise.

    always @(posedge clk_ref or posedge pd) begin
        if (pd)
            edges <= 0;
        else if ($realtime > released && edges < EDGES)
            edges <= edges + 1;
    end

    wire expected = !pd && edges == EDGES;

    always @(posedge expected) expected_rises++;

    task automatic check(input string where);
        checks++;
        if (clk_ok !== expected) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %0t ps %s: clk_ok %b, model %b", $realtime, where, clk_ok, expected);
        end
    endtask

    // sample points
    always @(posedge clk_ref) #0.1 check("after clk_ref rise");
    always @(negedge clk_ref) check("mid-period");
    always @(posedge pd) #0.01 check("after pd rise");
    always @(posedge clk_ok) rises++;

    // gated clock
    // In power-down no edge may reach a register. The edge that pd's own rise
    // makes in the low phase comes with the reset and is not counted. Every
    // other rising edge must be one of clk_ref, and no high pulse may be shorter
    // than clk_ref's own.
    always @(posedge dut.clk_gated) begin
        gated_rise = $realtime;
        if (pd === 1'b1) begin
            if ($realtime > pd_rise) begin
                powerdown_edges++;
                $display("clock edge in power-down at %0t ps", $realtime);
            end
        end else if ($realtime != clk_ref_rise) begin
            stray_edges++;
            $display("gated clock edge at %0t ps without a clk_ref edge", $realtime);
        end else begin
            gated_edges++;
        end
    end

    always @(negedge dut.clk_gated) begin
        if ($realtime - gated_rise < HIGH_TIME) begin
            runts++;
            $display("gated clock high for %0t ps only, at %0t ps", $realtime - gated_rise, $realtime);
        end
    end

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // a time a given number of ps from a clk_ref rise
    task automatic wait_offset(input int offset);
        @(posedge clk_ref);
        if (offset > 0)
            #(offset * 1ps);
        else if (offset < 0)
            #((10000 + offset) * 1ps);
    endtask

    // a release near an edge, in the high phase, or anywhere else
    task automatic wait_release();
        int offset;
        case (pick(0, 2))
            0: begin
                offset = near_edge_offsets[pick(0, 9)];
                near_edge++;
            end
            1: begin
                offset = pick(500, 4500);
                high_phase++;
            end
            default: offset = pick(500, 9500);
        endcase
        wait_offset(offset);
    endtask

    initial begin
        #1 pd_rise = $realtime;
        pd = 1'b1;
        #20;

        repeat (TRIALS) begin
            wait_release();
            released = $realtime;
            pd = 1'b0;
            case (pick(0, 2))
                0: #(pick(1, 150) * 1ns);
                1: #(pick(150, 170) * 1ns);
                default: #(pick(170, 400) * 1ns);
            endcase

            // short pulse between clk_ref edges, or a long power-down with clk_ref running
            if (pick(0, 1)) begin
                wait_offset(pick(500, 4500));
                pd_rise = $realtime;
                pd = 1'b1;
                #5ns;
                pulses++;
            end else begin
                wait_offset(pick(500, 9500));
                pd_rise = $realtime;
                pd = 1'b1;
                #(pick(5, 60) * 1ns);
            end
        end

        if (checks < 1000 || expected_rises < TRIALS / 4 || pulses < TRIALS / 4 || near_edge < TRIALS / 4
            || high_phase < TRIALS / 4 || gated_edges < 1000)
            $fatal(1, "too little exercised: %0d checks, %0d model clk_ok rises, %0d short pulses, %0d releases near an edge, %0d in the high phase, %0d gated edges",
                   checks, expected_rises, pulses, near_edge, high_phase, gated_edges);
        if (rises != expected_rises)
            $display("clk_ok rose %0d times, the model %0d times", rises, expected_rises);
        $display("checked %0d samples over %0d trials, %0d clk_ok rises, %0d short pulses, %0d releases near an edge, %0d in the high phase",
                 checks, TRIALS, rises, pulses, near_edge, high_phase);
        $display("gated clock: %0d edges, %0d in power-down, %0d without clk_ref, %0d runts",
                 gated_edges, powerdown_edges, stray_edges, runts);
        $display("mismatches = %0d", mismatches + (rises != expected_rises) + powerdown_edges + stray_edges + runts);
        $finish;
    end

endmodule
