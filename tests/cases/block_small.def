# Hand-written routed block for the report's unit tests
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
ROW ROW_0 unitvs 1000 1000 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 unitvs 1000 3380 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - u1 INV_1 + PLACED ( 1000 1000 ) N ;
    - u2 INV_1 + PLACED ( 2380 3380 ) FS ;
    - TAP_TAPCELL_ROW_0_0 TAP_1 + SOURCE DIST + FIXED ( 3680 1000 ) N ;
    - FILLER_0_1 FILL_1 + SOURCE DIST + PLACED ( 4600 1000 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VGND ( PIN VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 1000 1000 ) ( 5600 1000 )
      NEW met4 1600 + SHAPE STRIPE ( 3000 1000 ) ( 3000 6000 )
      NEW met1 0 + SHAPE STRIPE ( 3000 1000 ) via_stack ;
END SPECIALNETS
NETS 2 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 1500 2000 ) ( * 5000 0 )
      NEW met1 ( 1500 2000 ) ( 2500 * )
      NEW met1 ( 1500 2000 ) M1M2_PR
      NEW li1 ( 2500 2000 ) L1M1_PR_MR ;
    - y ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 2000 1500 ) ( 2000 2500 ) ( 3000 2500 )
      NEW met1 ( 3000 2500 ) RECT ( -70 -85 70 85 ) ;
END NETS
END DESIGN
