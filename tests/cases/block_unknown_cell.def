# Written by hand for tests/test_block.py, not built by the flow
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
COMPONENTS 1 ;
    - TAP0_0 nocell + FIXED ( 4800 5040 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -240 -130 ) ( 240 130 )
        + FIXED ( 240 2310 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED Metal3 ( 240 2310 ) ( 4000 2310 ) ;
END NETS
END DESIGN
