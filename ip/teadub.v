// Teadub blackbox

(* blackbox *)
module teadub (
    inout  VIN,
    inout  VHIGH,
    output PG,
    inout  VSS
);
endmodule
