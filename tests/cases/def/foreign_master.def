VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN foreign ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1920 5040 ) ;
COMPONENTS 2 ;
    - nand NAND2_X1 + PLACED ( 0 0 ) N ;
    - tap TAP + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
