VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 5040 ) ;
COMPONENTS 2 ;
    - inv INV_X1 + PLACED ( 0 0 ) N ;
    - tap TAP + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
