// Transparent-high latch on q that holds d while en is low.
module hold_latch (
    input      en,
    input      d,
    output reg q
);
    always @* begin
        if (en)
            q = d;
    end
endmodule
