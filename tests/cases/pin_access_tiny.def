VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 5000 ) ;
COMPONENTS 3 ;
- u1 sg13g2_inv_1 + PLACED ( 1000 0 ) N ;
- u2 sg13g2_inv_1 + PLACED ( 4000 0 ) N ;
- u3 sg13g2_inv_1 + PLACED ( 7000 0 ) N ;
END COMPONENTS
PINS 2 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + LAYER Metal2 ( -100 -100 ) ( 100 100 ) + PLACED ( 100 1685 ) N ;
- y + NET y + DIRECTION OUTPUT + USE SIGNAL
  + LAYER Metal2 ( -100 -100 ) ( 100 100 ) + PLACED ( 9900 2500 ) N ;
END PINS
NETS 3 ;
- a ( PIN a ) ( u1 A ) + USE SIGNAL
  + ROUTED Metal2 ( 100 1685 ) ( 1470 * ) Via1_XX ;
- n1 ( u1 Y ) ( u2 A ) ( u3 A ) + USE SIGNAL
  + ROUTED Metal1 ( 1970 1685 ) Via1_XX
    NEW Metal1 ( 4470 1685 ) Via1_XX
    NEW Metal1 ( 7470 1685 ) Via1_XX ;
- y ( u2 Y ) ( PIN y ) + USE SIGNAL
  + ROUTED Metal1 ( 4970 2500 ) Via1_XX
    NEW Metal2 ( 4970 2500 ) ( 9900 * ) ;
END NETS
END DESIGN
