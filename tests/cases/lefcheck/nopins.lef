# lefcheck case: a MACRO whose only pin has no PORT, so no pin RECT to move.
MACRO lc_nopins
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
END lc_nopins
