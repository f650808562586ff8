`timescale 1ns / 1ps

module reset_tb;

    logic       ref_clock = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       pd_up = 1'b0;
    logic [4:0] boot_band = 5'd22;
    logic [3:0] boot_p = 4'd7;
    logic       boot_s = 1'b1;
    logic       boot_resume = 1'b0;
    logic       boot_relock = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [3:0] paddr = 4'd0;
    logic [7:0] pwdata = 8'd0;

    logic [7:0] prdata;
    logic       pready;
    logic       pslverr;
    logic [4:0] band;
    logic [3:0] p;
    logic       s;
    logic [3:0] alpha;
    logic [1:0] boost;
    logic       preset;
    logic       pump_en;
    logic       dcc_en;
    logic       fll;
    logic       fup;
    logic       align;
    logic       locked;

    ctrl dut (
        .\ref (ref_clock), .rst_n, .fb, .pd_up, .boot_band, .boot_p, .boot_s, .boot_resume,
        .boot_relock, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .band, .p, .s, .alpha, .boost, .preset, .pump_en, .dcc_en, .fll, .fup, .align, .locked
    );

    localparam int WIDTH = 33;

    // every output bit, named for the report
    logic [WIDTH-1:0] outputs;
    assign outputs = {prdata, pready, pslverr, band, p, s, alpha, boost,
                      preset, pump_en, dcc_en, fll, fup, align, locked};

    function automatic string bit_name(int index);
        if (index >= 25) return $sformatf("prdata[%0d]", index - 25);
        if (index == 24) return "pready";
        if (index == 23) return "pslverr";
        if (index >= 18) return $sformatf("band[%0d]", index - 18);
        if (index >= 14) return $sformatf("p[%0d]", index - 14);
        if (index == 13) return "s";
        if (index >= 9) return $sformatf("alpha[%0d]", index - 9);
        if (index >= 7) return $sformatf("boost[%0d]", index - 7);
        case (index)
            6: return "preset";
            5: return "pump_en";
            4: return "dcc_en";
            3: return "fll";
            2: return "fup";
            1: return "align";
            default: return "locked";
        endcase
    endfunction

    logic [WIDTH-1:0] unknown = '0;
    int checks = 0;
    int value_errors = 0;

    task automatic check_known(input string when);
        checks++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s (%b) %s", bit_name(i), outputs[i], when);
            end
    endtask

    task automatic expect_value(input string name, input logic [7:0] actual, input logic [7:0] wanted,
                                input string when);
        if (actual !== wanted) begin
            value_errors++;
            $display("wrong %s = %b, expected %b, %s", name, actual, wanted, when);
        end
    endtask

    task automatic check_reset_values(input string when);
        expect_value("band", {3'd0, band}, {3'd0, boot_band}, when);
        expect_value("p", {4'd0, p}, {4'd0, boot_p}, when);
        expect_value("s", {7'd0, s}, {7'd0, boot_s}, when);
        expect_value("alpha", {4'd0, alpha}, 8'd8, when);
        expect_value("boost", {6'd0, boost}, 8'd0, when);
        expect_value("controls", {1'b0, preset, pump_en, dcc_en, fll, fup, align, locked}, 8'd0, when);
        expect_value("prdata", prdata, 8'd0, when);
        expect_value("pready", {7'd0, pready}, 8'd1, when);
        expect_value("pslverr", {7'd0, pslverr}, 8'd0, when);
    endtask

    always #10 ref_clock = ~ref_clock;

    // fb runs near ref, as it would after the divider is aligned
    initial begin
        #3;
        forever #10 fb = ~fb;
    end

    initial begin
        // reset applied before any ref edge
        #1 rst_n = 1'b0;
        #1 check_known("with reset applied before any ref edge");
        check_reset_values("with reset applied before any ref edge");

        // reset held over ref edges
        repeat (8) @(negedge ref_clock) begin
            check_known("with reset held");
            check_reset_values("with reset held");
        end

        // straps changed while reset is held
        boot_band = 5'd9;
        boot_p = 4'd5;
        boot_s = 1'b0;
        #1 check_known("after a strap change in reset");
        check_reset_values("after a strap change in reset");
        repeat (2) @(negedge ref_clock) check_known("with reset held");

        // release
        @(negedge ref_clock) rst_n = 1'b1;
        repeat (400) @(negedge ref_clock) check_known("after reset release");

        // the same with the loop resuming from straps
        rst_n = 1'b0;
        boot_resume = 1'b1;
        #1 check_known("with reset applied again");
        check_reset_values("with reset applied again");
        repeat (4) @(negedge ref_clock) check_known("with reset held");
        rst_n = 1'b1;
        repeat (400) @(negedge ref_clock) begin
            check_known("after a release into resume");
            pd_up = ~pd_up;
        end

        // and with a relock from straps
        rst_n = 1'b0;
        boot_resume = 1'b0;
        boot_relock = 1'b1;
        #1 check_known("with reset applied a third time");
        check_reset_values("with reset applied a third time");
        repeat (4) @(negedge ref_clock) check_known("with reset held");
        rst_n = 1'b1;
        repeat (400) @(negedge ref_clock) begin
            check_known("after a release into a relock");
            pd_up = ~pd_up;
        end

        $display("reset_checks = %0d", checks);
        $display("reset_value_errors = %0d", value_errors);
        $display("reset_unknown_bits = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
