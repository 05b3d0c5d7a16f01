// Segmented tree DEM encoder
//
// The code n = d + 63 is split between the sixteen 64-unit elements and an
// LSB segment of 0 to 126 units, the 64s are spread by a binary tree, and
// the LSB segment is peeled pair by pair from 32 down to 1. Every block that
// has a free choice takes it from its random bit and reports it as s = +1 or
// -1 (s = 0 where the split was forced), and with dem_en low every free
// choice is +1.
//
// s index: 0..5 pair blocks (pair i drives c[2i] and c[2i+1], weight 2^i),
// 6..10 segmenting blocks of the 2, 4, 8, 16 and 32 pairs, 11 top block,
// 12..26 tree nodes 1..15 in heap order (node j feeds 2j and 2j+1, node 1
// is the root, leaf 16 + i is c[12 + i]). s = +1 gives the larger share to
// the 64s at the top block, to the pair at a segmenting block, to the left
// child in the tree and to c[2i] in a pair.
module mnc_dem (
  input  logic [9:0]  d,
  input  logic [26:0] random,
  input  logic        dem_en,
  output logic [27:0] c,
  output logic [26:0] s_on,
  output logic [26:0] s_neg
);

  localparam int TOP = 11;
  localparam int TREE = 11;
  localparam int SEGMENT = 5;

  // node j of the tree holds node_count[5*j +: 5], pair i takes pair_take[2*i +: 2]
  logic [32*5-1:0] node_count;
  logic [6*2-1:0]  pair_take;

  always_comb begin
    logic [10:0] n;
    logic [4:0]  quotient;
    logic [6:0]  remainder;
    logic [4:0]  sixty_fours;
    logic [6:0]  lsb_segment;
    logic [4:0]  count;
    logic [1:0]  take;
    logic        up;

    c     = '0;
    s_on  = '0;
    s_neg = '0;

    // top block
    n         = 11'(d) + 11'd63;
    quotient  = n[10:6];
    remainder = {1'b0, n[5:0]};
    up        = random[TOP] | ~dem_en;
    if (quotient >= 5'd1 && remainder <= 7'd62) begin
      s_on[TOP]   = 1'b1;
      s_neg[TOP]  = ~up;
      sixty_fours = up ? quotient : quotient - 5'd1;
    end else begin
      sixty_fours = quotient;
    end
    lsb_segment = 7'(n - {sixty_fours, 6'd0});

    // tree of the 64s
    node_count = '0;
    node_count[5 +: 5] = sixty_fours;
    for (int j = 1; j < 16; j++) begin
      up    = random[TREE + j] | ~dem_en;
      count = node_count[5*j +: 5];
      if (count[0]) begin
        s_on[TREE + j]               = 1'b1;
        s_neg[TREE + j]              = ~up;
        node_count[5*(2*j) +: 5]     = (count >> 1) + {4'd0, up};
        node_count[5*(2*j + 1) +: 5] = (count >> 1) + {4'd0, ~up};
      end else begin
        node_count[5*(2*j) +: 5]     = count >> 1;
        node_count[5*(2*j + 1) +: 5] = count >> 1;
      end
    end
    for (int i = 0; i < 16; i++)
      c[12 + i] = node_count[5*(16 + i)];

    // segmenting blocks, 32 pair first
    for (int i = 5; i >= 1; i--) begin
      quotient  = 5'(lsb_segment >> i);
      remainder = lsb_segment & 7'((1 << i) - 1);
      up        = random[SEGMENT + i] | ~dem_en;
      if (quotient >= 5'd1 && quotient <= 5'd2 && remainder <= 7'((1 << i) - 2)) begin
        s_on[SEGMENT + i]  = 1'b1;
        s_neg[SEGMENT + i] = ~up;
        take               = up ? quotient[1:0] : quotient[1:0] - 2'd1;
      end else begin
        take               = (quotient == 5'd3) ? 2'd2 : quotient[1:0];
      end
      pair_take[2*i +: 2] = take;
      lsb_segment         = lsb_segment - (7'(take) << i);
    end
    pair_take[1:0] = lsb_segment[1:0];

    // pair blocks
    for (int i = 0; i < 6; i++) begin
      up = random[i] | ~dem_en;
      case (pair_take[2*i +: 2])
        2'd0: c[2*i +: 2] = 2'b00;
        2'd2: c[2*i +: 2] = 2'b11;
        default: begin
          s_on[i]     = 1'b1;
          s_neg[i]    = ~up;
          c[2*i +: 2] = up ? 2'b01 : 2'b10;
        end
      endcase
    end
  end

endmodule
