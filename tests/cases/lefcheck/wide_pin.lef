# lefcheck case: pin A's first RECT moved one site right (+0.48) would still lie on A's own wide
# RECT, so move_pin_rect moves it left (-0.48) instead.
MACRO lc_wide
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.42 0.825 3.2 ;
        RECT 0.615 1.42 1.305 3.2 ;
    END
  END A
END lc_wide
