VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO cover_case
  CLASS BLOCK ;
  FOREIGN cover_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.320 1.000 0.600 1.680 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.100 0.300 0.270 1.500 ;
      LAYER met2 ;
        RECT 0.785 0.500 1.040 1.300 ;
        RECT 0.785 1.200 1.040 2.000 ;
  END
END cover_case
END LIBRARY
