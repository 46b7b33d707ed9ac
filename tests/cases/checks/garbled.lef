VERSION 5.8 ;

MACRO wilt_sample
  CLASS CORE ;
  SIZE 1.440 BY 3.780 ;
  PIN A
    DIRECTION INPUT
    PORT
      LAYER Metal2 ;
        RECT 0.140 1.525 0.340 ;
    END
  END B
END wilt_sample
