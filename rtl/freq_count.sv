// Divided-clock counter

module freq_count #(
    parameter int WIDTH = 10,
    parameter int WINDOW = 32
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             div4_clk,
    input  logic             start,
    output logic [WIDTH-1:0] count,
    output logic             valid
);

    // Release the reset synchronously to div4_clk
    logic div_rst_meta, div_rst_n;
    always_ff @(posedge div4_clk or negedge rst_n)
        if (!rst_n) {div_rst_n, div_rst_meta} <= 2'b00;
        else        {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};

    // Count div4_clk in Gray code
    logic [WIDTH-1:0] binary, gray;
    always_ff @(posedge div4_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // Bring the Gray count over to ref_clk
    logic [WIDTH-1:0] gray_meta, gray_sync;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    // Convert to binary
    logic [WIDTH-1:0] sampled;
    for (genvar i = 0; i < WIDTH; i++) begin : to_binary
        assign sampled[i] = ^(gray_sync >> i);
    end

    // Difference over each window of WINDOW reference cycles
    logic [WIDTH-1:0] first;
    logic [5:0]       cycles;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            first  <= '0;
            cycles <= '0;
            count  <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (start || cycles == WINDOW - 1) begin
                first  <= sampled;
                cycles <= '0;
                if (!start) begin
                    count <= sampled - first;
                    valid <= 1'b1;
                end
            end else begin
                cycles <= cycles + 1'b1;
            end
        end

endmodule
