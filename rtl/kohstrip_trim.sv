`timescale 1ns / 1ps

module kohstrip_trim #(
    parameter int POR_CYCLES = 200,
    parameter int RESET_CYCLES = 10,
    parameter int SETTLE_CYCLES = 100,
    parameter int RETURN_CYCLES = 10,
    parameter int WAIT_CYCLES = 350
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic [1:0] votes,
    input  logic       pol,
    input  logic       hit,
    input  logic       load,
    input  logic [3:0] code_in,
    output logic [3:0] trim,
    output logic       inj,
    output logic       hit_clr,
    output logic       csa_rst,
    output logic [6:0] count,
    output logic       busy,
    output logic       done
);

  localparam logic MODE_TRIM = 1'b0;

  typedef enum logic [2:0] {
    POWER_UP,
    IDLE,
    RESET,
    SETTLE,
    ARM,
    STROBE,
    RETURN
  } state_t;

  state_t state;
  logic [8:0] timer;
  logic [6:0] injected;
  logic [6:0] fired;
  logic [6:0] needed;
  logic [1:0] bit_index;
  logic trimming;
  logic window;
  logic early;

  always_comb begin
    case (votes)
      2'd0: needed = 7'd1;
      2'd1: needed = 7'd4;
      2'd2: needed = 7'd16;
      default: needed = 7'd64;
    endcase
  end

  // the window opens half a cycle ahead of the charge edge, so it spans 250 ns
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) early <= 1'b0;
    else early <= (state == ARM);

  assign hit_clr = ~(early | window);

  // intervals run from one inj or csa_rst edge to the next, so the loads leave out the cycle
  // that arms the window and the two of the strobe
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= POWER_UP;
      timer <= 9'(POR_CYCLES - 1);
      trim <= 4'b1000;
      inj <= 1'b0;
      csa_rst <= 1'b1;
      count <= 7'd0;
      busy <= 1'b1;
      done <= 1'b0;
      injected <= 7'd0;
      fired <= 7'd0;
      bit_index <= 2'd3;
      trimming <= 1'b0;
      window <= 1'b0;
    end else begin
      case (state)
        POWER_UP: begin
          inj <= pol;
          if (timer == 0) begin
            csa_rst <= 1'b0;
            busy <= 1'b0;
            state <= IDLE;
          end else timer <= timer - 1'b1;
        end

        IDLE: begin
          inj <= pol;
          if (load) trim <= code_in;
          if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
            injected <= 7'd0;
            fired <= 7'd0;
            trimming <= (mode == MODE_TRIM);
            if (mode == MODE_TRIM) begin
              trim <= 4'b1000;
              bit_index <= 2'd3;
              csa_rst <= 1'b1;
              timer <= 9'(RESET_CYCLES - 1);
              state <= RESET;
            end else begin
              count <= 7'd0;
              timer <= 9'(WAIT_CYCLES - 2);
              state <= SETTLE;
            end
          end
        end

        RESET: begin
          if (timer == 0) begin
            csa_rst <= 1'b0;
            timer <= 9'(SETTLE_CYCLES - 2);
            state <= SETTLE;
          end else timer <= timer - 1'b1;
        end

        SETTLE: begin
          inj <= pol;
          if (timer == 0) state <= ARM;
          else timer <= timer - 1'b1;
        end

        ARM: begin
          inj <= ~pol;
          window <= 1'b1;
          timer <= 9'd1;
          state <= STROBE;
        end

        STROBE: begin
          if (timer == 0) begin
            window <= 1'b0;
            fired <= fired + 7'(hit);
            injected <= injected + 1'b1;
            timer <= 9'(RETURN_CYCLES - 3);
            state <= RETURN;
          end else timer <= timer - 1'b1;
        end

        RETURN: begin
          if (timer == 0) begin
            inj <= pol;
            if (injected != needed) begin
              timer <= 9'(WAIT_CYCLES - 2);
              state <= SETTLE;
            end else if (!trimming) begin
              count <= fired;
              busy <= 1'b0;
              done <= 1'b1;
              state <= IDLE;
            end else begin
              // keep the bit when at least half of the windows fired
              if (2 * fired < needed) trim[bit_index] <= 1'b0;
              injected <= 7'd0;
              fired <= 7'd0;
              count <= fired;
              if (bit_index == 0) begin
                busy <= 1'b0;
                done <= 1'b1;
                state <= IDLE;
              end else begin
                trim[bit_index-1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
                timer <= 9'(WAIT_CYCLES - 2);
                state <= SETTLE;
              end
            end
          end else timer <= timer - 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
