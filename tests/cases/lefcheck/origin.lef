# lefcheck case: a cell drawn with its boundary from x = -0.48 (ORIGIN 0.48 0 puts the SIZE box at 0 0).
VERSION 5.8 ;

MACRO lc_origin
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  FOREIGN lc_origin 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.3 1.42 -0.09 3.2 ;
    END
  END A
END lc_origin

END LIBRARY
