VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_b
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.250 BY 3.600 ;
  OBS
      LAYER Metal3 ;
        RECT 1.000 2.300 2.000 2.500 ;
  END
END tracks_b
MACRO tracks_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.250 BY 2.400 ;
  OBS
      LAYER Metal2 ;
        RECT 1.650 0.500 1.850 0.700 ;
  END
END tracks_a
END LIBRARY
