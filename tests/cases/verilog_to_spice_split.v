// ============================================================================
// verilog_to_spice_split.v   Ports split into escaped single bits
// ============================================================================

module split(\a[1] , \a[0] , \y[0] );
  input \a[1] ;
  wire \a[1] ;
  input \a[0] ;
  wire \a[0] ;
  output \y[0] ;
  wire \y[0] ;
  sg13g2_nand2_1 _1_ (
    .A(\a[1] ),
    .B(\a[0] ),
    .Y(\y[0] )
  );
endmodule
