module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       track,
  output logic       rst_top,
  output logic       en_n,
  output logic [9:0] bitp,
  output logic [9:0] bitn,
  output logic [5:0] trim,
  output logic       search,
  output logic       ready,
  output logic       done,
  output logic [9:0] dout
);

  localparam logic [3:0] WAIT_CYCLES = 4'd4;
  localparam logic [2:0] VOTES       = 3'd7;
  localparam logic [3:0] LAST_PHASE  = 4'd15;
  localparam logic [3:0] PROBE_MOVE  = 4'd5;
  localparam logic [5:0] TOP_CODE    = 6'd63;
  localparam logic [2:0] TRIM_BITS   = 3'd6;

  typedef enum logic [1:0] {
    HOLD,
    SEARCH,
    CONVERT
  } state_t;

  logic       rst_meta_n;
  logic       rst_sync_n;
  state_t     state;
  logic [3:0] count;
  logic [2:0] votes;
  logic [9:0] trial;
  logic       majority;
  logic [5:0] trim_decided;
  logic [9:0] code_decided;
  logic [5:0] code;
  logic       up;
  logic [2:0] probes;
  logic       agree;
  logic       moved;
  logic [5:0] code_moved;
  logic       up_next;
  logic       tracking_enable;
  logic       dout_enable;
  logic       clk_tracking;
  logic       clk_dout;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // bit under trial, from the probe counter in the search and from the phase in conversion
  always_comb begin
    trial = 10'd0;
    if (state == SEARCH)
      trial[5:0] = 6'b100000 >> probes;
    else if (state == CONVERT && count >= 4'd3 && count <= 4'd12)
      trial = 10'b1000000000 >> (count - 4'd3);
  end

  // decision of the bit under trial
  assign majority     = ({1'b0, votes} + {3'b000, cmp}) >= 4'd4;
  assign trim_decided = (majority ? trim & ~trial[5:0] : trim) | (trial[5:0] >> 1);
  assign code_decided = (cmp ? bitp & ~trial : bitp) | (trial >> 1);

  // tracking vote, a down probe moves on cmp = 1 and an up probe on cmp = 0
  assign agree      = cmp ^ up;
  assign moved      = ({1'b0, votes} + {3'b000, agree}) >= PROBE_MOVE && (up || code != 6'd0);
  assign code_moved = up ? code + 6'd1 : code - 6'd1;

  // a moving block is repeated, a holding one switches kind, and no up probe at the top code
  always_comb begin
    up_next = moved ? up : !up;
    if (up_next && (moved ? code_moved : code) == TOP_CODE)
      up_next = 1'b0;
  end

  // clock gates for registers that change at most a few times a conversion. the tracking
  // registers take the edge that ends a trim bit in the search and the probe edge of cycle 14
  assign tracking_enable = (state == SEARCH && count == {1'b0, VOTES}) || (state == CONVERT && count == 4'd14);
  assign dout_enable     = state == CONVERT && count == 4'd12;

  OPENROAD_CLKGATE tracking_gate (.CK(clk), .E(tracking_enable), .GCK(clk_tracking));
  OPENROAD_CLKGATE dout_gate     (.CK(clk), .E(dout_enable), .GCK(clk_dout));

  // the gated registers hold no enable of their own, so they need a gate that does gate
  always_ff @(posedge clk_tracking or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code   <= 6'd0;
      up     <= 1'b0;
      probes <= 3'd0;
    end else begin
      probes <= probes + 3'd1;
      if (state == SEARCH) begin
        if (probes == TRIM_BITS - 3'd1) begin
          probes <= 3'd0;
          code   <= trim_decided;
          up     <= 1'b0;
        end
      end else if (probes == VOTES - 3'd1) begin
        probes <= 3'd0;
        up     <= up_next;
        if (moved)
          code <= code_moved;
      end
    end
  end

  always_ff @(posedge clk_dout or negedge rst_sync_n) begin
    if (!rst_sync_n)
      dout <= 10'd0;
    else
      dout <= code_decided;
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state   <= HOLD;
      count   <= 4'd0;
      votes   <= 3'd0;
      track   <= 1'b0;
      rst_top <= 1'b1;
      en_n    <= 1'b1;
      bitp    <= 10'd0;
      bitn    <= 10'd0;
      trim    <= 6'd0;
      search  <= 1'b0;
      ready   <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)

        // top plates at vrst before the search
        HOLD: begin
          count <= count + 4'd1;
          if (count == WAIT_CYCLES - 4'd1) begin
            state  <= SEARCH;
            count  <= 4'd0;
            trim   <= 6'b100000;
            search <= 1'b1;
          end
        end

        // trim search, one set cycle and seven votes a bit
        SEARCH: begin
          count <= count + 4'd1;
          if (count == 4'd0) begin
            en_n  <= 1'b0;
            votes <= 3'd0;
          end else begin
            votes <= votes + {2'b00, cmp};
            if (count == {1'b0, VOTES}) begin
              count <= 4'd0;
              en_n  <= 1'b1;
              trim  <= trim_decided;
              if (trial[0]) begin
                state  <= CONVERT;
                count  <= LAST_PHASE;
                votes  <= 3'd0;
                search <= 1'b0;
                ready  <= 1'b1;
              end
            end
          end
        end

        // conversion, count is the phase of the current cycle
        CONVERT: begin
          count <= count + 4'd1;
          case (count)
            4'd15: begin
              track   <= 1'b1;
              rst_top <= 1'b1;
              bitp    <= 10'd0;
              bitn    <= 10'd0;
            end
            4'd2: begin
              track   <= 1'b0;
              rst_top <= 1'b0;
              en_n    <= 1'b0;
              bitp    <= 10'b1000000000;
              bitn    <= 10'b0111111111;
            end
            4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12: begin
              bitp  <= code_decided;
              bitn  <= ~code_decided;

              // the lsb plates return to ground while the top plates still float, so the lsb
              // array's drop cannot pull L below ground through its reset switch. the top plates
              // are reset one edge later
              if (count == 4'd12) begin
                en_n <= 1'b1;
                done <= 1'b1;
                bitp <= {code_decided[9:5], 5'd0};
                bitn <= {~code_decided[9:5], 5'd0};
              end
            end

            // offset probe with the search unit on
            4'd13: begin
              rst_top <= 1'b1;
              en_n   <= 1'b0;
              search <= 1'b1;
              trim   <= up ? code + 6'd1 : code;
            end
            4'd14: begin
              en_n   <= 1'b1;
              search <= 1'b0;
              votes  <= votes + {2'b00, agree};
              trim   <= code;
              if (probes == VOTES - 3'd1) begin
                votes <= 3'd0;
                if (moved)
                  trim <= code_moved;
              end
            end

            default: ;
          endcase
        end

        default: state <= HOLD;

      endcase
    end
  end

endmodule
