# Written by hand for tests/test_block.py, not built by the flow
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
COMPONENTS 1 ;
    - TAP0_0 cml_tap + FIXED ( 4800 5040 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET 