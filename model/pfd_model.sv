// ============================================================================
// pfd_model.sv      three-state PFD with its reset pulse
// ============================================================================

`timescale 1ps/1fs

module pfd_model (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst,
    input  real  t_reset,
    output logic up,
    output logic dn
);

    logic clearing, ref_last, fb_last;

    initial begin
        up       = 1'b0;
        dn       = 1'b0;
        clearing = 1'b0;
        ref_last = 1'b1;
        fb_last  = 1'b1;
    end

    // clean rising edges only, so the start from x sets nothing
    always @(ref_clk) begin
        if (ref_clk === 1'b1 && ref_last === 1'b0 && !rst && !clearing) up = 1'b1;
        ref_last = ref_clk;
    end

    always @(fb) begin
        if (fb === 1'b1 && fb_last === 1'b0 && !rst && !clearing) dn = 1'b1;
        fb_last = fb;
    end

    always @(posedge rst) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // both flip-flops set: both currents flow for the reset pulse, and edges
    // that arrive meanwhile are lost, as in the circuit
    always @(posedge up or posedge dn)
        if (up && dn && !clearing) begin
            clearing = 1'b1;
            #(t_reset * 1e12);
            up       = 1'b0;
            dn       = 1'b0;
            clearing = 1'b0;
        end

endmodule
