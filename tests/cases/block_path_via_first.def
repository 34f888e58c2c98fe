# Written by hand for tests/test_block.py, not built by the flow: a via ahead of the path's first point
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED Metal3 Via3_XY ( 240 2310 ) ( 4000 * ) ;
END NETS
END DESIGN
