* ----------------------------------------------------------------------------
* receiver.sp  --  next receiver core, bias and trim
* ----------------------------------------------------------------------------
.subckt receiver RX OUT RESET REFRESH IDLE TRIM2 TRIM1 TRIM0 VDD VSS
XBI   IDLE VBN VBP VDD VSS                                                  bias
XCP   RX A B C OUTB P1S P4S KC P2S KAB VCL VDD VSS                               charge_pump
XTR   A RX TRIM2 TRIM1 TRIM0 VDD VSS                                         trim_array
XFS   A B C OUT OUTB HOLD1 HOLD2 RESET TAIL1 TAIL2B LIM IDLE P4S VCL VBN VBP VDD VSS first_stage
XPG   OUT RESET REFRESH VBN VBP P1S P4S KC P2S KAB LIM HOLD1 TAIL1 HOLD2 TAIL2B VDD VSS pulse_gen
.ends receiver
