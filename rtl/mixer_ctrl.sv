// Mixer control decode

module mixer_ctrl (
    input  logic en,
    input  logic hl,
    output logic on,
    output logic on_n,
    output logic hi,
    output logic hi_n
);

    // hl counts only while the mixer is enabled
    assign on   = en;
    assign on_n = ~en;
    assign hi   = en & hl;
    assign hi_n = ~(en & hl);

endmodule
