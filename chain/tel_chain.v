// tel_chain: the TEL chain of the margin check (checks/margin.py), the one
// source of truth for both the expected Q (iverilog with cells/*/CELL.v) and
// the SPICE chain (the same instances on the cells' parasitic netlists).
//
// CK is the ideal clock: low = precharge, high = evaluation. CKD, its copy
// delayed by t_eval, comes from the delay cell. The encoders put A and B on
// TEL rail pairs; four levels of SC-DDPL gates follow, each gate fed by pairs
// of the same logic depth (a pair that arrives more than t_eval ahead of its
// partner pair would close the gap); the decoder latches which rail of the
// last pair rose first.
//   level 1  x1 = A ^ B           n1 = A & B
//   level 2  o2 = x1 ^ n1 = A | B
//   level 3  p3 = !o2 & !o2       (o2's rails crossed: the inversion)
//   level 4  d  = p3 & p3         so Q = !(A | B): 1 for A=B=0 only
`timescale 1ns/1ps
module tel_chain (input CK, input A, input B, output Q);
    wire CKD, at, atn, bt, btn, x1, x1n, n1, n1n, o2, o2n, p3, p3n, d, dn;
    setro_dly2_1      udly (.A(CK), .Y(CKD));
    setro_s2tel_1     uenca (.A(A), .CK(CK), .CKD(CKD), .Y(at), .YN(atn));
    setro_s2tel_1     uencb (.A(B), .CK(CK), .CKD(CKD), .Y(bt), .YN(btn));
    setro_ddpl_xor2_1 ux1 (.A(at), .AN(atn), .B(bt), .BN(btn), .Y(x1), .YN(x1n));
    setro_ddpl_and2_1 un1 (.A(at), .AN(atn), .B(bt), .BN(btn), .Y(n1), .YN(n1n));
    setro_ddpl_xor2_1 uo2 (.A(x1), .AN(x1n), .B(n1), .BN(n1n), .Y(o2), .YN(o2n));
    setro_ddpl_and2_1 up3 (.A(o2n), .AN(o2), .B(o2n), .BN(o2), .Y(p3), .YN(p3n));
    setro_ddpl_and2_1 ud4 (.A(p3), .AN(p3n), .B(p3), .BN(p3n), .Y(d), .YN(dn));
    setro_tel2s_1     ulat (.D(d), .DN(dn), .Q(Q));
endmodule
