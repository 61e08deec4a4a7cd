VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pitram_cal ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 18240 18900 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 18720 18900 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 19680 18900 ) N ;
    - flag$_DFF_PN1_ sg13g2_dfrbpq_1 + PLACED ( 20640 18900 ) N ;
    - state\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 20640 22680 ) FS ;
END COMPONENTS
END DESIGN
