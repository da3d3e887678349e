# Excerpt of an ORFS final DEF, written for tests/test_flow.py. Known answer: 86.485 um square, 7479.66 um^2.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sar_logic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86485 86485 ) ;
ROW ROW_0 unithd 4140 5440 N DO 170 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 4140 8160 FS DO 170 BY 1 STEP 460 0 ;
