// Read z-score of both ports from the zscore Monte Carlo file.
module zscore_post;
  import sq_stats_pkg::*;

  localparam string MAGIC   = "squent-zscore-mc";
  localparam string VERSION = "3";
  localparam int    COPIES_LINE = 8;

  // Accumulator slots, in the order of the record fields after the index
  localparam int R_A   = 0;
  localparam int R_B   = 1;
  localparam int T_A   = 2;
  localparam int T_B   = 3;
  localparam int VOS_A = 4;
  localparam int VOS_B = 5;
  localparam int QUANTITIES = 6;

  localparam int LINE_BYTES = 4096;

  string path;
  int    file;
  int    line_number;
  reg    [8*LINE_BYTES-1:0] buffer;
  int    length;
  string text;
  string fields[$];

  real   cbl[2];
  real   lag[2];
  real   column_dv[2];
  int    copies;
  int    records;
  bit    header_done;

  real   mean[QUANTITIES];
  real   square_sum[QUANTITIES];

  // LINE HANDLING

  task automatic fail(input int at_line, input string what);
    $display("zscore_post: error: %s line %0d: %s", path, at_line, what);
    $fatal(0, "no figures printed");
  endtask

  // Space, tab, line feed and carriage return. Verilog strings have no \r escape.
  function automatic bit is_blank(input byte c);
    return c == " " || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  // Fields of one line, split at blanks
  task automatic split(input string line);
    int start;

    fields.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_blank(line[i])) begin
        if (start >= 0)
          fields.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_integer(input string s);
    if (s.len() == 0 || s.len() > 9)
      return 0;
    for (int i = 0; i < s.len(); i++)
      if (!is_digit(s[i]))
        return 0;
    return 1;
  endfunction

  // Decimal number with optional sign, fraction and exponent. atoreal alone
  // would read "12abc" as 12 and an empty field as 0.
  function automatic bit is_number(input string s);
    int i;
    int mantissa_digits;
    int exponent_digits;

    i = 0;
    mantissa_digits = 0;
    exponent_digits = 0;

    if (i < s.len() && (s[i] == "+" || s[i] == "-"))
      i++;
    while (i < s.len() && is_digit(s[i])) begin
      i++;
      mantissa_digits++;
    end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0)
      return 0;

    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-"))
        i++;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0 || exponent_digits > 3)
        return 0;
    end
    return i == s.len();
  endfunction

  task automatic read_number(input int at_line, input string name,
                             input string field, output real value);
    if (!is_number(field))
      fail(at_line, $sformatf("%s '%s' is not a number", name, field));
    value = field.atoreal();
  endtask

  task automatic read_positive(input int at_line, input string name,
                               input string field, output real value);
    read_number(at_line, name, field, value);
    if (!(value > 0.0))
      fail(at_line, $sformatf("%s %s must be positive", name, field));
  endtask

  // STATISTICS

  task automatic accumulate(input int slot, input real value, input int count);
    real delta;

    delta = value - mean[slot];
    mean[slot] = mean[slot] + delta / count;
    square_sum[slot] = square_sum[slot] + delta * (value - mean[slot]);
  endtask

  function automatic real sample_sigma(input int slot);
    return $sqrt(square_sum[slot] / (records - 1));
  endfunction

  // HEADER

  // Port A's figure on the first line of a pair, port B's on the second
  function automatic string port_name(input string stem, input int port, input string unit);
    return {stem, port == 0 ? "_a_" : "_b_", unit};
  endfunction

  task automatic expect_name(input int at_line, input string name, input string what);
    if (fields.size() != 2 || fields[0] != name)
      fail(at_line, $sformatf("expected '%s' and %s", name, what));
  endtask

  task automatic read_header(input int at_line);
    case (at_line)
      1: begin
        if (fields.size() != 2 || fields[0] != MAGIC || fields[1] != VERSION)
          fail(at_line, $sformatf("expected '%s %s'", MAGIC, VERSION));
      end
      2, 3: begin
        expect_name(at_line, port_name("cbl", at_line - 2, "f"),
                    "the read column's bitline capacitance in farads");
        read_positive(at_line, fields[0], fields[1], cbl[at_line - 2]);
      end
      4, 5: begin
        expect_name(at_line, port_name("lag", at_line - 4, "s"),
                    "the read column's lag in seconds");
        read_number(at_line, fields[0], fields[1], lag[at_line - 4]);
      end
      6, 7: begin
        expect_name(at_line, port_name("column_dv", at_line - 6, "v"),
                    "the read column's differential at SAE in volts");
        read_positive(at_line, fields[0], fields[1], column_dv[at_line - 6]);
      end
      COPIES_LINE: begin
        if (fields.size() != 2 || fields[0] != "copies")
          fail(at_line, "expected 'copies' and the number of copies");
        if (!is_integer(fields[1]))
          fail(at_line, $sformatf("copies '%s' is not a whole number", fields[1]));
        copies = fields[1].atoi();
        if (copies < 2)
          fail(at_line, $sformatf("copies %0d must be at least 2", copies));
        header_done = 1;
      end
    endcase
  endtask

  // RECORDS

  task automatic read_record(input int at_line);
    real current_a;
    real current_b;
    real window_a;
    real window_b;
    real offset_a;
    real offset_b;

    if (fields.size() != 7)
      fail(at_line, $sformatf("record has %0d fields, expected 7", fields.size()));
    if (!is_integer(fields[0]) || fields[0].atoi() != records + 1)
      fail(at_line, $sformatf("record index '%s', expected %0d", fields[0], records + 1));

    read_positive(at_line, "ia_a", fields[1], current_a);
    read_positive(at_line, "ia_b", fields[2], current_b);
    read_positive(at_line, "t_a", fields[3], window_a);
    read_positive(at_line, "t_b", fields[4], window_b);
    // The amplifier receives the window less the read column's lag
    if (!(window_a > lag[0]))
      fail(at_line, $sformatf("t_a %s is not longer than lag_a_s", fields[3]));
    if (!(window_b > lag[1]))
      fail(at_line, $sformatf("t_b %s is not longer than lag_b_s", fields[4]));
    read_number(at_line, "vos_a", fields[5], offset_a);
    read_number(at_line, "vos_b", fields[6], offset_b);

    records++;
    accumulate(R_A, current_a / cbl[0], records);
    accumulate(R_B, current_b / cbl[1], records);
    accumulate(T_A, window_a - lag[0], records);
    accumulate(T_B, window_b - lag[1], records);
    accumulate(VOS_A, offset_a, records);
    accumulate(VOS_B, offset_b, records);
  endtask

  task automatic read_file();
    line_number = 0;
    records = 0;
    header_done = 0;
    foreach (mean[slot]) begin
      mean[slot] = 0.0;
      square_sum[slot] = 0.0;
    end

    file = $fopen(path, "r");
    if (file == 0)
      fail(0, "cannot open the file");

    // A reg rather than a string takes the line, because Icarus 12 has no
    // $fgets into a string. A full buffer without its newline is a cut line.
    buffer = 0;
    length = $fgets(buffer, file);
    while (length != 0) begin
      line_number++;
      text = string'(buffer);
      if (length == LINE_BYTES && text[text.len() - 1] != 8'h0a)
        fail(line_number, $sformatf("line longer than %0d characters", LINE_BYTES - 1));
      split(text);

      if (!header_done) begin
        if (fields.size() == 0)
          fail(line_number, "empty line in the header");
        read_header(line_number);
      end else if (records == copies) begin
        // The writer may end the file with blank lines
        if (fields.size() != 0)
          fail(line_number, $sformatf("more than %0d records", copies));
      end else begin
        if (fields.size() == 0)
          fail(line_number, "empty line among the records");
        read_record(line_number);
      end

      buffer = 0;
      length = $fgets(buffer, file);
    end
    $fclose(file);

    if (line_number == 0)
      fail(1, "empty file");
    if (!header_done)
      fail(line_number + 1, "header ends early");
    if (records < copies)
      fail(line_number + 1, $sformatf("file ends after %0d of %0d records", records, copies));
  endtask

  // PORT MARGIN

  // Whole-file faults are reported on the copies line
  task automatic port_margin(input string port, input int r, input int t, input int vos,
                             output real z, output real mu_dv, output real sigma_dv);
    mu_dv = dv_mean(mean[r], mean[t]);
    sigma_dv = $sqrt(dv_variance(mean[r], sample_sigma(r), mean[t], sample_sigma(t)));
    if (sigma_dv == 0.0 && sample_sigma(vos) == 0.0)
      fail(COPIES_LINE, $sformatf("all %0d copies of port %s are equal, so the file carries no mismatch",
                        copies, port));
    z = zscore(mu_dv, sigma_dv, mean[vos], sample_sigma(vos));
    if (z != z || z > 1.0e30 || z < -1.0e30)
      fail(COPIES_LINE, $sformatf("z-score of port %s is not finite", port));
  endtask

  // MAIN

  real z_a;
  real z_b;
  real z;
  real dv_mean_a;
  real dv_sigma_a;
  real dv_mean_b;
  real dv_sigma_b;
  real worst_p_fail;
  real dv_ratio_a;
  real dv_ratio_b;

  initial begin
    if (!$value$plusargs("mc=%s", path)) begin
      path = "(no +mc)";
      fail(0, "no Monte Carlo file given");
    end

    read_file();

    port_margin("A", R_A, T_A, VOS_A, z_a, dv_mean_a, dv_sigma_a);
    port_margin("B", R_B, T_B, VOS_B, z_b, dv_mean_b, dv_sigma_b);
    z = (z_a < z_b) ? z_a : z_b;
    worst_p_fail = p_fail(z);
    // The linear model's mean against the read column of the same run
    dv_ratio_a = dv_mean_a / column_dv[0];
    dv_ratio_b = dv_mean_b / column_dv[1];

    $display("z = %.10g", z);
    $display("z_a = %.10g", z_a);
    $display("z_b = %.10g", z_b);
    $display("dv_mean_mv_a = %.10g", 1.0e3 * dv_mean_a);
    $display("dv_sigma_mv_a = %.10g", 1.0e3 * dv_sigma_a);
    $display("dv_mean_mv_b = %.10g", 1.0e3 * dv_mean_b);
    $display("dv_sigma_mv_b = %.10g", 1.0e3 * dv_sigma_b);
    $display("column_dv_mv_a = %.10g", 1.0e3 * column_dv[0]);
    $display("column_dv_mv_b = %.10g", 1.0e3 * column_dv[1]);
    $display("dv_ratio_a = %.10g", dv_ratio_a);
    $display("dv_ratio_b = %.10g", dv_ratio_b);
    $display("vos_mean_mv_a = %.10g", 1.0e3 * mean[VOS_A]);
    $display("vos_sigma_mv_a = %.10g", 1.0e3 * sample_sigma(VOS_A));
    $display("vos_mean_mv_b = %.10g", 1.0e3 * mean[VOS_B]);
    $display("vos_sigma_mv_b = %.10g", 1.0e3 * sample_sigma(VOS_B));
    $display("r_mean_a = %.10g", 1.0e-6 * mean[R_A]);
    $display("r_sigma_a = %.10g", 1.0e-6 * sample_sigma(R_A));
    $display("r_mean_b = %.10g", 1.0e-6 * mean[R_B]);
    $display("r_sigma_b = %.10g", 1.0e-6 * sample_sigma(R_B));
    $display("t_mean_ns_a = %.10g", 1.0e9 * mean[T_A]);
    $display("t_sigma_ns_a = %.10g", 1.0e9 * sample_sigma(T_A));
    $display("t_mean_ns_b = %.10g", 1.0e9 * mean[T_B]);
    $display("t_sigma_ns_b = %.10g", 1.0e9 * sample_sigma(T_B));
    $display("p_fail = %.10g", worst_p_fail);
    $display("yield_pct = %.10g", 100.0 * array_yield(worst_p_fail, ARRAY_BITS));
    $finish(0);
  end

endmodule
