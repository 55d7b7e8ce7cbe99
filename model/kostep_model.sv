`timescale 1ns / 1fs

// PARAMS is left untyped, because Icarus 13 cannot pass a string-typed
// parameter on from a parameter of the instantiating module
module kostep_model #(
    parameter PARAMS = "model/params/tt.txt"
) (
    input  logic       en,
    input  logic [4:0] code,
    input  real        vdd33,
    input  real        i_fine,
    output logic       out,
    output logic       clk_div
);

  real f_ring0_hz;
  real alpha;
  real g_fine;
  real k_supply_per_v;
  real i_dac_a[32];
  real t_start_s;

  function automatic real frequency_hz(input logic [4:0] at_code, input real at_vdd33,
                                       input real at_i_fine);
    real ratio;
    ratio = (i_dac_a[at_code] + g_fine * at_i_fine) / i_dac_a[16];
    if (ratio <= 0.0) $fatal(1, "kostep_model: tail current %g of code %0d is not positive", ratio,
                             at_code);
    return 3.0 * f_ring0_hz * ratio ** alpha * (1.0 + k_supply_per_v * (at_vdd33 - 3.3));
  endfunction

  function bit is_number(input string token);
    int position;
    int digits;
    int exponent_digits;
    byte character;
    bit seen_point;
    bit in_exponent;
    position = 0;
    digits = 0;
    exponent_digits = 0;
    seen_point = 0;
    in_exponent = 0;
    if (token.len() == 0) return 0;
    character = token[0];
    if (character == "+" || character == "-") position = 1;
    for (; position < token.len(); position++) begin
      character = token[position];
      if (character >= "0" && character <= "9") begin
        if (in_exponent) exponent_digits++;
        else digits++;
      end else if (character == "." && !seen_point && !in_exponent) begin
        seen_point = 1;
      end else if ((character == "e" || character == "E") && !in_exponent && digits > 0) begin
        in_exponent = 1;
        if (position + 1 < token.len() && (token[position+1] == "+" || token[position+1] == "-"))
          position++;
      end else begin
        return 0;
      end
    end
    return digits > 0 && (!in_exponent || exponent_digits > 0);
  endfunction

  // static, because Icarus 13 crashes on an automatic task with a string queue
  task read_parameters(input string file_name);
    int file;
    int line_number;
    string line;
    string tokens[$];
    string token;
    string name;
    byte character;
    bit seen_f_ring0, seen_alpha, seen_g_fine, seen_k_supply, seen_i_dac, seen_t_start;
    real value;

    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "kostep_model: cannot open parameter file %s", file_name);
    line_number = 0;
    {seen_f_ring0, seen_alpha, seen_g_fine, seen_k_supply, seen_i_dac, seen_t_start} = '0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // split on blanks up to a comment
      tokens.delete();
      token = "";
      for (int position = 0; position < line.len(); position++) begin
        character = line[position];
        if (character == "#") break;
        if (character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(character)};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0) continue;

      for (int index = 1; index < tokens.size(); index++) begin
        token = tokens[index];
        if (!is_number(token))
          $fatal(1, "kostep_model: %s line %0d: '%s' is not a number", file_name, line_number,
                 token);
      end

      name = tokens[0];
      if (name == "i_dac_a") begin
        if (tokens.size() != 33)
          $fatal(1, "kostep_model: %s line %0d: i_dac_a needs 32 values, has %0d", file_name,
                 line_number, tokens.size() - 1);
        if (seen_i_dac) $fatal(1, "kostep_model: %s: i_dac_a given twice", file_name);
        for (int index = 0; index < 32; index++) begin
          token = tokens[index+1];
          i_dac_a[index] = token.atoreal();
          if (i_dac_a[index] <= 0.0)
            $fatal(1, "kostep_model: %s: i_dac_a of code %0d is not positive", file_name, index);
        end
        seen_i_dac = 1;
        continue;
      end

      if (tokens.size() != 2)
        $fatal(1, "kostep_model: %s line %0d: expected 'name value'", file_name, line_number);
      token = tokens[1];
      value = token.atoreal();
      if (name == "f_ring0_hz") begin
        if (seen_f_ring0 || value <= 0.0) $fatal(1, "kostep_model: %s: bad f_ring0_hz", file_name);
        f_ring0_hz = value;
        seen_f_ring0 = 1;
      end else if (name == "alpha") begin
        if (seen_alpha || value <= 0.0) $fatal(1, "kostep_model: %s: bad alpha", file_name);
        alpha = value;
        seen_alpha = 1;
      end else if (name == "g_fine") begin
        if (seen_g_fine || value < 0.0) $fatal(1, "kostep_model: %s: bad g_fine", file_name);
        g_fine = value;
        seen_g_fine = 1;
      end else if (name == "k_supply_per_v") begin
        if (seen_k_supply) $fatal(1, "kostep_model: %s: k_supply_per_v given twice", file_name);
        k_supply_per_v = value;
        seen_k_supply = 1;
      end else if (name == "t_start_s") begin
        if (seen_t_start || value < 0.0) $fatal(1, "kostep_model: %s: bad t_start_s", file_name);
        t_start_s = value;
        seen_t_start = 1;
      end else begin
        $fatal(1, "kostep_model: %s line %0d: unknown parameter '%s'", file_name, line_number,
               name);
      end
    end
    $fclose(file);

    if (!seen_f_ring0) $fatal(1, "kostep_model: %s: f_ring0_hz missing", file_name);
    if (!seen_alpha) $fatal(1, "kostep_model: %s: alpha missing", file_name);
    if (!seen_g_fine) $fatal(1, "kostep_model: %s: g_fine missing", file_name);
    if (!seen_k_supply) $fatal(1, "kostep_model: %s: k_supply_per_v missing", file_name);
    if (!seen_i_dac) $fatal(1, "kostep_model: %s: i_dac_a missing", file_name);
    if (!seen_t_start) $fatal(1, "kostep_model: %s: t_start_s missing", file_name);
  endtask

  string parameter_file;
  bit loaded = 0;

  initial begin
    out = 1'b0;
    clk_div = 1'b0;
    if (!$value$plusargs("kostep_params=%s", parameter_file)) parameter_file = PARAMS;
    read_parameters(parameter_file);
    loaded = 1;
  end

  // ring
  real half_period_ns;
  int out_edges;

  always @(code, vdd33, i_fine, loaded)
    if (loaded && !$isunknown(code)) half_period_ns = 0.5e9 / frequency_hz(code, vdd33, i_fine);

  always begin
    wait (loaded && en === 1'b1);
    begin : ring
      #(t_start_s * 1e9);
      out_edges = 0;
      forever begin
        if ($isunknown(code))
          $fatal(1, "kostep_model: code is unknown while en is high (%0t)", $realtime);
        if (!(half_period_ns > 0.0))
          $fatal(1, "kostep_model: no positive frequency at code %0d (%0t)", code, $realtime);
        #(half_period_ns);
        out = ~out;
        out_edges++;
        if (out_edges == 24) begin
          clk_div = ~clk_div;
          out_edges = 0;
        end
      end
    end
    wait (en !== 1'b1);
  end

  // a low or unknown en stops the ring at once
  always @(en) begin
    if (en !== 1'b1) begin
      disable ring;
      out = 1'b0;
      clk_div = 1'b0;
    end
  end

endmodule
