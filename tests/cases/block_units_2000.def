# Written by hand for tests/test_block.py, not built by the flow: block_wires.def at 2000 units per um
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 24000 50400 ) ;
NETS 2 ;
    - A ( PIN A ) + USE SIGNAL
      + ROUTED Metal3 ( 480 4620 ) ( 8000 * ) ( * 10000 ) Via3_XY
      NEW Metal4 ( 8000 10000 ) ( 8000 18000 )
      NEW Metal3 ( 8000 10000 ) RECT ( -200 -200 200 200 ) ;
    - B ( PIN B ) + USE SIGNAL
      + ROUTED Metal3 ( 2000 2000 ) Via3_XY ;
END NETS
END DESIGN
