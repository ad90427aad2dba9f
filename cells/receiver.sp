* ----------------------------------------------------------------------------
* receiver.sp  --  charge-pump receiver, the four core blocks
* ----------------------------------------------------------------------------
.subckt receiver RX OUT RESET REFRESH IDLE TRIM2 TRIM1 TRIM0 VDD VSS
XCP   RX  A   B   C   OUT OUTB PHI1 ZA CZ IDLE VDD VSS                     charge_pump
XTR   A   RX  TRIM2 TRIM1 TRIM0 VDD VSS                                    trim_array
XFS   A   B   C   OUT OUTB HOLD1 HOLD2 RESET TAIL1 TAIL2B VDD VSS          first_stage
XPG   OUT RESET REFRESH PHI1 CZ HOLD1 HOLD1B TAIL1 ZA HOLD2 TAIL2B VDD VSS pulse_gen
.ends receiver
