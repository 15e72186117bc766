VERSION 5.8 ;
MACRO blocked_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.300 1.100 0.600 1.400 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.900 1.100 1.100 1.400 ;
    END
  END Y
  OBS
      LAYER met1 ;
        RECT 0.200 0.900 0.700 1.600 ;
  END
END blocked_1
END LIBRARY
