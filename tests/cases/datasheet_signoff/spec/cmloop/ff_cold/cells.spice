* The cells of bench cmloop
