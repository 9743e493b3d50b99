`timescale 1ns/1ps

module bulsia #(
  parameter PARAMS = "bulsia.params",
  parameter real STEP_NS = 1.0
) (
  input real vdd,
  input real vss,
  input wire en,
  input real inp,
  input real inn,
  input real vref,
  output real out,
  output real idd
);

  localparam real PI = 3.14159265358979323846;
  localparam integer COUNT = 8;
  localparam integer LINE_CHARS = 512;

  real gain_vv, offset_v, pole_hz, cm_vv, idd_a, idd_off_a, out_min_v, out_max_v;
  real alpha, vd, vcm, target, floor, ceiling, unknown;

  // parameter file

  function automatic string slot_name(input integer index);
    case (index)
      0: slot_name = "gain_vv";
      1: slot_name = "offset_v";
      2: slot_name = "pole_hz";
      3: slot_name = "cm_vv";
      4: slot_name = "idd_a";
      5: slot_name = "idd_off_a";
      6: slot_name = "out_min_v";
      default: slot_name = "out_max_v";
    endcase
  endfunction

  function automatic integer slot(input string name);
    integer index;
    slot = -1;
    for (index = 0; index < COUNT; index++)
      if (name == slot_name(index)) slot = index;
  endfunction

  function automatic bit blank(input byte character);
    blank = character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit digit(input byte character);
    digit = character >= "0" && character <= "9";
  endfunction

  function automatic string trim(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) trim = "";
    else trim = text.substr(first, last);
  endfunction

  // plain decimal or exponent notation only, so that nan, inf and trailing text are refused
  function automatic bit number(input string text);
    integer index, mantissa, exponent;
    index = 0;
    mantissa = 0;
    exponent = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && digit(text[index])) begin index++; mantissa++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && digit(text[index])) begin index++; mantissa++; end
    end
    if (mantissa > 0 && index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      while (index < text.len() && digit(text[index])) begin index++; exponent++; end
      if (exponent == 0) mantissa = 0;
    end
    number = mantissa > 0 && index == text.len();
  endfunction

  task automatic read_params;
    string path, line, name, text;
    reg [8*LINE_CHARS-1:0] raw;
    real values [0:COUNT-1];
    bit seen [0:COUNT-1];
    integer handle, row, equals, index, position;

    path = PARAMS;
    for (index = 0; index < COUNT; index++) seen[index] = 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "bulsia: cannot open parameter file %s", path);

    row = 0;
    // fgets reads into a vector because Icarus 12 takes no string there
    while ($fgets(raw, handle) != 0) begin
      row++;
      line = string'(raw);
      if (line.len() >= LINE_CHARS - 1 && line[line.len() - 1] != "\n")
        $fatal(1, "bulsia: %s line %0d is longer than %0d characters", path, row, LINE_CHARS - 2);
      line = trim(line);
      if (line.len() > 0 && line[0] != "#") begin
        equals = -1;
        for (position = 0; position < line.len() && equals < 0; position++)
          if (line[position] == "=") equals = position;
        if (equals <= 0 || equals == line.len() - 1)
          $fatal(1, "bulsia: %s line %0d is not name = value: %s", path, row, line);
        name = trim(line.substr(0, equals - 1));
        text = trim(line.substr(equals + 1, line.len() - 1));

        index = slot(name);
        if (index < 0) $fatal(1, "bulsia: %s line %0d has unknown name %s", path, row, name);
        if (seen[index]) $fatal(1, "bulsia: %s line %0d repeats %s", path, row, name);
        if (!number(text)) $fatal(1, "bulsia: %s line %0d has a value that is not a number: %s", path, row, text);
        values[index] = text.atoreal();
        seen[index] = 1;
      end
    end
    $fclose(handle);

    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "bulsia: %s lacks %s", path, slot_name(index));

    gain_vv = values[0];
    offset_v = values[1];
    pole_hz = values[2];
    cm_vv = values[3];
    idd_a = values[4];
    idd_off_a = values[5];
    out_min_v = values[6];
    out_max_v = values[7];
    if (pole_hz <= 0.0) $fatal(1, "bulsia: %s has pole_hz = %g, it must be above zero", path, pole_hz);
    if (out_min_v >= out_max_v)
      $fatal(1, "bulsia: %s has out_min_v = %g not below out_max_v = %g", path, out_min_v, out_max_v);
    if (STEP_NS < 1e-3) $fatal(1, "bulsia: STEP_NS = %g is below the 1 ps time precision", STEP_NS);
  endtask

  // amplifier

  task automatic evaluate(input bit start);
    vd = inp - inn;
    vcm = (inp + inn) / 2.0;
    if (en === 1'b1) begin
      target = vref + gain_vv * (vd + offset_v + cm_vv * (vcm - vref));
      idd = idd_a;
    end else begin
      target = vref;
      idd = idd_off_a;
    end
    floor = out_min_v > vss ? out_min_v : vss;
    ceiling = out_max_v < vdd ? out_max_v : vdd;
    if (target < floor) target = floor;
    if (target > ceiling) target = ceiling;

    // the filter state restarts from the target after an unknown en, so that the output recovers
    if (en !== 1'b1 && en !== 1'b0) begin
      out = unknown;
      idd = unknown;
    end else if (start || out != out) begin
      out = target;
    end else begin
      out = out + (target - out) * alpha;
    end
  endtask

  // the start waits one delta so that inputs set by a testbench at time 0 are seen
  initial begin
    unknown = $bitstoreal(64'h7ff8000000000000);
    out = unknown;
    idd = unknown;
    read_params;
    alpha = 1.0 - $exp(-2.0 * PI * pole_hz * STEP_NS * 1e-9);
    #0 evaluate(1);
    forever #(STEP_NS) evaluate(0);
  end

endmodule
