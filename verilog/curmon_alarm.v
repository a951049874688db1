// curmon_alarm: behavioural model of the curmon alarm path (threshold,
// deglitch, output), for system simulation. Not synthesisable.
//
//   over  = iload above the trip threshold (the comparator, ideal)
//   seen  = over, released T_OFF after over falls (the comparator output and
//           the deglitch node recover that late: the integrator keeps
//           discharging until the comparator has come back)
//   alarm = seen has been high without a break for T_DELAY; falls with seen
//
// so a load step above the threshold raises ALARM after T_DELAY (the delay
// bench's figure), and a pulse raises it only if it lasts at least
// T_DELAY - T_OFF = T_DEGLITCH (the deglitch bench: the longest pulse
// without an alarm). Defaults: the schematic at tt 27 C 1.2 V
// (build/results/{trip,delay,deglitch}.res); override with parameters.
// Time unit 1 ns; currents in uA.
`timescale 1ns/1ps
module curmon_alarm #(
    parameter real THRESH_UA  = 20642.1,  // trip threshold (trip bench)
    parameter real T_DELAY    = 128.5,     // ns, step 1 -> 40 mA to ALARM (delay bench)
    parameter real T_DEGLITCH = 91.8      // ns, longest pulse without ALARM (deglitch bench)
) (
    input  wire [31:0] iload_ua,          // load current of VDD_OUT, uA
    output reg         alarm
);
    localparam real T_OFF = T_DELAY - T_DEGLITCH;
    wire over = (iload_ua > THRESH_UA);
    reg seen = 1'b0;
    integer gen_off = 0;
    integer gen_on = 0;
    initial alarm = 1'b0;

    task automatic release_after(input integer my);
        begin
            #(T_OFF);
            if (gen_off == my && !over) seen = 1'b0;
        end
    endtask

    task automatic alarm_after(input integer my);
        begin
            #(T_DELAY);
            if (gen_on == my && seen) alarm = 1'b1;
        end
    endtask

    always @(over) begin
        gen_off = gen_off + 1;
        if (over) begin
            if (!seen) seen = 1'b1;
        end else begin
            fork release_after(gen_off); join_none
        end
    end

    always @(seen) begin
        gen_on = gen_on + 1;
        if (seen) begin
            fork alarm_after(gen_on); join_none
        end else begin
            alarm = 1'b0;
        end
    end
endmodule
