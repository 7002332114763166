// Receiver logic definitions
package rx_pkg;

  // Window stop codes: run the whole window, stop at any error, stop once every masked slicer has one
  localparam logic [1:0] StopNone = 2'd0;
  localparam logic [1:0] StopAny = 2'd1;
  localparam logic [1:0] StopMask = 2'd2;

  // Bits of slicer E and of slicer O in a word
  localparam logic [31:0] EvenBits = 32'h5555_5555;
  localparam logic [31:0] OddBits = 32'haaaa_aaaa;

  // Operations of offset_cal
  localparam logic [2:0] OpZero = 3'd0;
  localparam logic [2:0] OpCoarseMean = 3'd1;
  localparam logic [2:0] OpCoarseTrim = 3'd2;
  localparam logic [2:0] OpFineMean = 3'd3;
  localparam logic [2:0] OpTrim = 3'd4;
  localparam logic [2:0] OpLoadOffset = 3'd5;

  // Codes of a search, wide enough for the mean DAC and one step past either end of a signed code
  typedef logic signed [10:0] point_t;

  // Errors of each slicer that a window of 128 words, and one of 64 words, may hold and still count as open,
  // the contour of about 4e-3. The noise at the LA's input leaves a 200 uApp eye at a fast hot corner no clean
  // window but at its very centre, so a rule of zero errors reads it as closed
  localparam logic [11:0] OpenErrors = 12'd8;
  localparam logic [11:0] ShortOpenErrors = 12'd4;

  // Ones of both slicers in a 128-word window, and in a 64-word one, below or above which the input carries no
  // signal: a sixteenth of the bits from either end
  localparam logic [12:0] FewestOnes = 13'd256;
  localparam logic [12:0] MostOnes = 13'd3840;
  localparam logic [12:0] ShortFewestOnes = 13'd128;
  localparam logic [12:0] ShortMostOnes = 13'd1920;

  // Reach of an edge search from its centre
  localparam point_t EdgeReach = 11'sd128;

  function automatic point_t midpoint(point_t a, point_t b);
    point_t half_gap;
    half_gap = (b - a) >>> 1;
    return a + half_gap;
  endfunction

  // Tell whether two ends of a search lie further apart than its resolution
  function automatic logic searching(point_t a, point_t b, point_t resolution);
    point_t gap;
    gap = (a > b) ? (a - b) : (b - a);
    return gap > resolution;
  endfunction

  function automatic point_t minimum(point_t a, point_t b);
    return (a < b) ? a : b;
  endfunction

  function automatic point_t maximum(point_t a, point_t b);
    return (a > b) ? a : b;
  endfunction

  function automatic point_t from_signed(logic [7:0] code);
    return {{3{code[7]}}, code};
  endfunction

  function automatic logic [7:0] to_signed(point_t point);
    if (point > 11'sd127) begin
      return 8'h7f;
    end else if (point < -11'sd128) begin
      return 8'h80;
    end
    return 8'(point);
  endfunction

  function automatic logic [8:0] to_unsigned(point_t point);
    if (point > 11'sd511) begin
      return 9'd511;
    end else if (point < 11'sd0) begin
      return 9'd0;
    end
    return 9'(point);
  endfunction

  function automatic logic [4:0] count_ones(logic [31:0] bits);
    return 5'($countones(bits));
  endfunction

endpackage
