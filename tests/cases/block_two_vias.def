# Written by hand for tests/test_block.py, not built by the flow
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
NETS 1 ;
    - A ( PIN A ) ( LATCH1 D ) + USE SIGNAL
      + ROUTED Metal3 ( 240 2310 ) ( 4000 * ) Via3_XY ( * 5000 ) Via4_YX
      NEW Metal5 ( 4000 5000 ) ( 9000 * ) ;
END NETS
END DESIGN
