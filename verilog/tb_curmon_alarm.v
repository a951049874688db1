// Icarus test of curmon_alarm with the load profiles of the benches:
//   trip:     slow ramp 12 -> 28 mA over 40 us (trip bench)
//   delay:    step 1 -> 40 mA (delay bench)
//   deglitch: 1 -> 40 -> 1 mA pulses of T_DEGLITCH - 0.5 ns and + 0.5 ns
// Prints "R name value" lines read by tests/t_curmon_verilog.tcl.
`timescale 1ns/1ps
module tb;
    parameter real THRESH_UA  = 20642.1;
    parameter real T_DELAY    = 128.5;
    parameter real T_DEGLITCH = 91.8;
    reg [31:0] iload = 1000;
    wire alarm;
    curmon_alarm #(.THRESH_UA(THRESH_UA), .T_DELAY(T_DELAY), .T_DEGLITCH(T_DEGLITCH)) dut (.iload_ua(iload), .alarm(alarm));
    real t0, tr;
    integer k, seen;

    task pulse(input real w, output integer hit);
        real ts;
        begin
            iload = 1000; #500;
            iload = 40000; ts = $realtime;
            hit = 0;
            while ($realtime < ts + w) begin #0.01; if (alarm) hit = 1; end
            iload = 1000;
            repeat (100000) begin #0.01; if (alarm) hit = 1; end
            #10;
        end
    endtask

    initial begin
        // trip: ramp 12 -> 28 mA in 40 us, 1 uA steps (2.5 ns apart)
        iload = 12000; #1000;
        t0 = -1;
        for (k = 12000; k <= 28000; k = k + 1) begin
            iload = k; #2.5;
            if (alarm && t0 < 0) begin t0 = k; end
        end
        // alarm is late by T_DELAY: the load when it rose, minus the ramp over T_DELAY
        $display("R trip_ma %0.4f", (t0 - T_DELAY/2.5) / 1000.0);
        iload = 1000; #2000;
        // delay: step 1 -> 40 mA
        iload = 40000; t0 = $realtime;
        wait (alarm); tr = $realtime - t0;
        $display("R delay_ns %0.3f", tr);
        iload = 1000; #2000;
        // deglitch
        pulse(T_DEGLITCH - 0.5, seen); $display("R short_pulse_alarm %0d", seen);
        pulse(T_DEGLITCH + 0.5, seen); $display("R long_pulse_alarm %0d", seen);
        $finish;
    end
endmodule
