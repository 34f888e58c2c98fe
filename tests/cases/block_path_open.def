# Written by hand for tests/test_block.py, not built by the flow: a point without its closing parenthesis
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED Metal3 ( 240 2310 ) ( 4000 * Via3_XY
      NEW Metal4 ( 4000 5000 ) ( 4000 9000 ) ;
END NETS
END DESIGN
