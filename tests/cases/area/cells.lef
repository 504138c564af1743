VERSION 5.8 ;
MACRO tiny_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END tiny_inv
END LIBRARY
