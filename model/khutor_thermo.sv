`timescale 1ns / 1ps

// Parameter file, one item a line, '#' to the end of a line is a comment:
//   cap NODE NODE FARADS              capacitance between two nodes of the array; lines add
//   offset VOLTS                      comparator input offset, top_msb against top_ref
//   vptat CELSIUS VDD WORD VOLTS      front-end output at one operating point
// Nodes: top_msb, top_lsb and top_ref float during a conversion; b9 to b0, bt and vss are
// driven. Every reader checks every line, so a garbled line stops the run wherever it is.
package khutor_model_params;

    localparam int FLOATING = 3;
    localparam int NODES = 15;
    localparam int VSS = 14;

    function automatic int node_index(input string name);
        string names[NODES] = '{"top_msb", "top_lsb", "top_ref", "b9", "b8", "b7", "b6", "b5",
                                "b4", "b3", "b2", "b1", "b0", "bt", "vss"};
        for (int i = 0; i < NODES; i++)
            if (name == names[i])
                return i;
        return -1;
    endfunction

    function automatic string file_name();
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "no parameter file: give +model_params=PATH");
        return path;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // one line; kind is "", "cap", "offset" or "vptat", and any other text is fatal
    task automatic read_line(input string path, input int number, input string text,
                             output string kind, output int first, output int second,
                             output real value, output real celsius, output real vdd,
                             output int word);
        string body;
        string name_a;
        string name_b;
        string extra;
        int    count;
        int    cut;

        kind = "";
        first = -1;
        second = -1;
        value = 0.0;
        celsius = 0.0;
        vdd = 0.0;
        word = -1;

        body = text;
        cut = -1;
        for (int i = 0; i < body.len(); i++)
            if (cut < 0 && body[i] == "#")
                cut = i;
        if (cut == 0)
            body = "";
        else if (cut > 0)
            body = body.substr(0, cut - 1);

        count = $sscanf(body, "%s", kind);
        if (count < 1) begin
            kind = "";
            return;
        end

        if (kind == "cap") begin
            count = $sscanf(body, "%s %s %s %g %s", kind, name_a, name_b, value, extra);
            first = node_index(name_a);
            second = node_index(name_b);
            if (count != 4 || first < 0 || second < 0 || first == second || !finite(value) || value < 0.0)
            $fatal(1, "%s line %0d: not 'cap NODE NODE FARADS' with two nodes of the array: %s", path, number, text);
        end else if (kind == "offset") begin
            count = $sscanf(body, "%s %g %s", kind, value, extra);
            if (count != 2 || !finite(value))
            $fatal(1, "%s line %0d: not 'offset VOLTS': %s", path, number, text);
        end else if (kind == "vptat") begin
            count = $sscanf(body, "%s %g %g %d %g %s", kind, celsius, vdd, word, value, extra);
            if (count != 5 || !finite(celsius) || !finite(vdd) || !finite(value) || word < 0 || word > 31
                    || celsius <= -273.15 || vdd <= 0.0 || value <= 0.0)
            $fatal(1, "%s line %0d: not 'vptat CELSIUS VDD WORD VOLTS': %s", path, number, text);
        end else begin
            $fatal(1, "%s line %0d: unknown item '%s'", path, number, kind);
        end
    endtask

endpackage


// bridge-capacitor array, sampler and comparator
module sar_adc_model (
    input  logic       track,    // high: bottom plates track vin, top plates and reference node at vref
    input  logic       cmp_clk,  // the comparator decides on its rising edge and holds until the next
    input  logic [9:0] dac,      // bit high: that bottom plate to vref, low: to vss
    input  real        vin,
    input  real        vref,
    output logic       cmp       // 1 keeps the trial bit, as rtl/sar_logic.sv expects
);
    import khutor_model_params::*;

    // capacitance between each pair of nodes
    real branch[NODES][NODES];
    real offset;

    // Maxwell matrix of the floating nodes, and its inverse
    real self_floating[FLOATING][FLOATING];
    real inverse[FLOATING][FLOATING];

    real charge[FLOATING];
    real difference[FLOATING];
    real weight[NODES];

    initial begin
        string path;
        string text;
        string kind;
        int    handle;
        int    number;
        int    first;
        int    second;
        int    word;
        real   value;
        real   celsius;
        real   vdd;
        int    offsets;

        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < NODES; j++)
                branch[i][j] = 0.0;
        offsets = 0;

        path = file_name();
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(text, handle)) begin
            number++;
            read_line(path, number, text, kind, first, second, value, celsius, vdd, word);
            if (kind == "cap") begin
                branch[first][second] += value;
                branch[second][first] += value;
            end else if (kind == "offset") begin
                offset = value;
                offsets++;
            end
        end
        $fclose(handle);

        // every value the array needs
        if (offsets != 1)
            $fatal(1, "%s: %0d offset lines, not one", path, offsets);
        if (branch[0][1] <= 0.0)
            $fatal(1, "%s: no bridge between top_msb and top_lsb", path);
        for (int bit_node = 3; bit_node <= 7; bit_node++)
            if (branch[0][bit_node] <= 0.0)
                $fatal(1, "%s: no capacitance from top_msb to MSB bit node %0d", path, bit_node);
        for (int bit_node = 8; bit_node <= 13; bit_node++)
            if (branch[1][bit_node] <= 0.0)
                $fatal(1, "%s: no capacitance from top_lsb to LSB node %0d", path, bit_node);
        if (branch[2][VSS] <= 0.0)
            $fatal(1, "%s: no reference capacitor from top_ref to vss", path);

        // charge on floating node i: sum over j of branch[i][j] * (V_i - V_j)
        for (int i = 0; i < FLOATING; i++) begin
            self_floating[i][i] = 0.0;
            for (int j = 0; j < NODES; j++)
                if (j != i)
                    self_floating[i][i] += branch[i][j];
            for (int k = 0; k < FLOATING; k++)
                if (k != i)
                    self_floating[i][k] = -branch[i][k];
        end
        invert();

        // first row of the inverse less its third, and its weight on each driven node
        for (int k = 0; k < FLOATING; k++)
            difference[k] = inverse[0][k] - inverse[2][k];
        for (int j = FLOATING; j < NODES; j++) begin
            weight[j] = 0.0;
            for (int k = 0; k < FLOATING; k++)
                weight[j] += difference[k] * branch[k][j];
        end
    end

    // Gauss-Jordan on a copy, pivoting on the largest entry of each column
    task automatic invert();
        real work[FLOATING][2 * FLOATING];
        real scale;
        real swap;
        int  pivot;

        for (int i = 0; i < FLOATING; i++)
            for (int j = 0; j < 2 * FLOATING; j++)
                work[i][j] = j < FLOATING ? self_floating[i][j] : (j - FLOATING == i ? 1.0 : 0.0);

        for (int column = 0; column < FLOATING; column++) begin
            pivot = column;
            for (int i = column + 1; i < FLOATING; i++)
                if ((work[i][column] < 0 ? -work[i][column] : work[i][column])
                        > (work[pivot][column] < 0 ? -work[pivot][column] : work[pivot][column]))
                    pivot = i;
            if (work[pivot][column] == 0.0)
                $fatal(1, "the floating nodes' capacitance matrix is singular");
            for (int j = 0; j < 2 * FLOATING; j++) begin
                swap = work[column][j];
                work[column][j] = work[pivot][j];
                work[pivot][j] = swap;
            end
            scale = work[column][column];
            for (int j = 0; j < 2 * FLOATING; j++)
                work[column][j] /= scale;
            for (int i = 0; i < FLOATING; i++)
                if (i != column) begin
                    scale = work[i][column];
                    for (int j = 0; j < 2 * FLOATING; j++)
                        work[i][j] -= scale * work[column][j];
                end
        end

        for (int i = 0; i < FLOATING; i++)
            for (int j = 0; j < FLOATING; j++)
                inverse[i][j] = work[i][j + FLOATING];
    endtask

    // Charge on the floating nodes is held from the fall of track, with the top plates and the
    // reference node at vref and every bottom plate at vin.
    always @(negedge track)
        for (int i = 0; i < FLOATING; i++) begin
            charge[i] = self_floating[i][i] * vref;
            for (int k = 0; k < FLOATING; k++)
                if (k != i)
                    charge[i] -= branch[i][k] * vref;
            for (int j = FLOATING; j < VSS; j++)
                charge[i] -= branch[i][j] * vin;
        end

    // The floating nodes are linear in their charge and the driven nodes, so the comparator's
    // input, top_msb less top_ref, is the held part plus one weight a bottom plate at vref.
    function automatic real comparator_input();
        real total;
        if (track)
            return 0.0;
        total = 0.0;
        for (int k = 0; k < FLOATING; k++)
            total += difference[k] * charge[k];
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (dac[bit_index])
                total += weight[12 - bit_index] * vref;
        return total;
    endfunction

    // comparator: top_msb below top_ref by more than the offset keeps the trial bit
    initial cmp = 1'b0;

    always @(posedge cmp_clk)
        cmp <= comparator_input() < offset;

endmodule


// V_PTAT from the front end's operating points: the slope V_PTAT / T_K is taken between the
// nearest measured temperatures, then between the nearest measured supplies
module ptat_frontend_model (
    input  real        celsius,
    input  real        vdd,
    input  logic [4:0] trim,
    output real        vptat
);
    import khutor_model_params::*;

    localparam real KELVIN = 273.15;
    localparam int MOST = 256;

    real point_celsius[MOST];
    real point_vdd[MOST];
    int  point_word[MOST];
    real point_volts[MOST];
    int  points = 0;
    bit  loaded = 1'b0;
    string path;

    initial begin
        string text;
        string kind;
        int    handle;
        int    number;
        int    first;
        int    second;
        int    word;
        real   value;
        real   point_temp;
        real   supply;

        path = file_name();
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(text, handle)) begin
            number++;
            read_line(path, number, text, kind, first, second, value, point_temp, supply, word);
            if (kind == "vptat") begin
                if (points == MOST)
                    $fatal(1, "%s: more than %0d vptat lines", path, MOST);
                point_celsius[points] = point_temp;
                point_vdd[points] = supply;
                point_word[points] = word;
                point_volts[points] = value;
                points++;
            end
        end
        $fclose(handle);
        loaded = 1'b1;
    end

    // slope in V/K at one supply, between the measured temperatures either side
    function automatic real slope_at(real temp, real supply, int word);
        int below;
        int above;
        real fraction;
        below = -1;
        above = -1;
        for (int i = 0; i < points; i++)
            if (point_word[i] == word && point_vdd[i] == supply) begin
                if (point_celsius[i] <= temp && (below < 0 || point_celsius[i] > point_celsius[below]))
                    below = i;
                if (point_celsius[i] >= temp && (above < 0 || point_celsius[i] < point_celsius[above]))
                    above = i;
            end
        if (below < 0 || above < 0)
            $fatal(1, "%s: no V_PTAT on both sides of %g C at %g V and trim word %0d", path, temp, supply, word);
        if (below == above)
            return point_volts[below] / (point_celsius[below] + KELVIN);
        fraction = (temp - point_celsius[below]) / (point_celsius[above] - point_celsius[below]);
        return (1.0 - fraction) * point_volts[below] / (point_celsius[below] + KELVIN)
             + fraction * point_volts[above] / (point_celsius[above] + KELVIN);
    endfunction

    function automatic real lookup(real temp, real supply, int word);
        real low;
        real high;
        real fraction;
        bit  found_low;
        bit  found_high;
        found_low = 1'b0;
        found_high = 1'b0;
        for (int i = 0; i < points; i++)
            if (point_word[i] == word) begin
                if (point_vdd[i] <= supply && (!found_low || point_vdd[i] > low)) begin
                    low = point_vdd[i];
                    found_low = 1'b1;
                end
                if (point_vdd[i] >= supply && (!found_high || point_vdd[i] < high)) begin
                    high = point_vdd[i];
                    found_high = 1'b1;
                end
            end
        if (!found_low || !found_high)
            $fatal(1, "%s: no V_PTAT on both sides of %g V at trim word %0d", path, supply, word);
        if (low == high)
            return slope_at(temp, low, word) * (temp + KELVIN);
        fraction = (supply - low) / (high - low);
        return ((1.0 - fraction) * slope_at(temp, low, word) + fraction * slope_at(temp, high, word)) * (temp + KELVIN);
    endfunction

    // an unknown trim pin leaves the front end without an output
    always @(celsius, vdd, trim, loaded)
        if (loaded)
            vptat = $isunknown(trim) ? 0.0 : lookup(celsius, vdd, trim);

endmodule


// the macro: front end, converter and the conversion logic as written in RTL
module khutor_thermo_model (
    input  logic       clk,
    input  logic       start,
    input  logic [4:0] trim,
    output logic [9:0] code,
    output logic       done,
    input  real        celsius,
    input  real        vdd,
    input  real        vref
);
    logic       track;
    logic       cmp_clk;
    logic       cmp;
    logic [9:0] dac;
    real        vptat;

    ptat_frontend_model frontend (
        .celsius(celsius),
        .vdd    (vdd),
        .trim   (trim),
        .vptat  (vptat)
    );

    sar_adc_model adc (
        .track  (track),
        .cmp_clk(cmp_clk),
        .dac    (dac),
        .vin    (vptat),
        .vref   (vref),
        .cmp    (cmp)
    );

    // the front end's start-up is not modelled, so ready stays high as with the core running
    sar_logic logic_core (
        .clk    (clk),
        .start  (start),
        .cmp    (cmp),
        .ready  (1'b1),
        .track  (track),
        .cmp_clk(cmp_clk),
        .dac    (dac),
        .code   (code),
        .done   (done)
    );

endmodule
