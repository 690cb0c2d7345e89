VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gerstrip_slice ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 80000 ) ;
ROW ROW_0 unithd 5520 5440 N DO 193 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 5520 8160 FS DO 193 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 5520 10880 N DO 193 BY 1 STEP 460 0 ;
END DESIGN
