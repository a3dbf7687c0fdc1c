// Drives the model with the stimulus of an ngspice run, a line "time_ns inp inn en" per point,
// and writes each edge of OUT as "time_ns level".
`timescale 1ns / 1ps

module firing_comparator_tb;

    real inp = 0.0;
    real inn = 0.0;
    real ibias = 1.25e-6;
    logic en = 1'b0;
    logic out;
    firing_comparator dut (.INP(inp), .INN(inn), .EN(en), .IBIAS(ibias), .OUT(out), .VDD(1'b1), .VSS(1'b0));

    string stimulus_path, edges_path;
    int stimulus, edges, found;
    real at, a, b, c;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("edges=%s", edges_path))
            $fatal(1, "give +stimulus=FILE and +edges=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "cannot read %s", stimulus_path);
        edges = $fopen(edges_path, "w");
        found = $fscanf(stimulus, "%f %f %f %f\n", at, a, b, c);
        while (found == 4) begin
            if (at > $realtime)
                #(at - $realtime);
            inp = a;
            inn = b;
            en = c > 0.9;
            found = $fscanf(stimulus, "%f %f %f %f\n", at, a, b, c);
        end
        if (!$feof(stimulus))
            $fatal(1, "%s: a line is not four numbers", stimulus_path);
        #1000;
        $fclose(edges);
        $finish;
    end

    always @(out) $fdisplay(edges, "%.4f %b", $realtime, out);

endmodule
