VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ms_psmux2_1_s4
  CLASS BLOCK ;
  FOREIGN ms_psmux2_1_s4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.540 BY 16.320 ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.380 2.420 8.640 3.020 ;
    END
  END S
END ms_psmux2_1_s4
END LIBRARY
