/* two flops and a gate in the form the flow's synthesis writes */

(* top =  1  *)
module sequencer(clk, en, bias_en, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  output bias_en;
  wire bias_en;
  output ready;
  wire ready;
  wire _0_;
  (* hdlname = "sync" *)
  wire \sync[0] ;
  wire done;
  sky130_fd_sc_hd__conb_1 _1_ (
    .HI(_0_)
  );
  (* src = "rtl/sequencer.sv:23.3" *)
  sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(_0_),
    .Q(\sync[0] ),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__dfrtp_1 \sync[1]$_DFF_PN0_  (
    .CLK(clk),
    .D(\sync[0] ),
    .Q(bias_en),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__and2_2 _2_ (.A(bias_en), .B(\sync[0] ), .X(done));
  assign ready = done;
endmodule
