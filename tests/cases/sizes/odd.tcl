top_w 2.0
follower_w
