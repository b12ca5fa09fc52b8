VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ms_psbuf_2_s4
  CLASS BLOCK ;
  FOREIGN ms_psbuf_2_s4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.700 BY 16.320 ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.380 2.420 8.640 3.020 ;
    END
  END A[0]
END ms_psbuf_2_s4
END LIBRARY
