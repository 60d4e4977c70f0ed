top_w 2.0
top_w 3.0
