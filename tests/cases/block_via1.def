# Written by hand for tests/test_block.py, not built by the flow
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mcml_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12000 25200 ) ;
NETS 2 ;
    - A ( PIN A ) ( LATCH1 D ) + USE SIGNAL
      + ROUTED Metal1 ( 1200 2100 ) Via1_XX ( * 4200 ) ;
    - B ( PIN B ) ( LATCH1 DB ) + USE SIGNAL
      + ROUTED Metal2 ( 5000 5000 ) ( 6000 * ) Via1_XX_s N
      + USE SIGNAL ;
END NETS
END DESIGN
