VERSION 5.8 ;
MACRO ms_psmux2_1_s4
  SIZE 22.540 BY 16.320 ;
END ms_psmux2_1_s4
END LIBRARY
