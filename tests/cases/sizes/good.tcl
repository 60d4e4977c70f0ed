# Two sizes and a comment
top_w 2.0
# a comment between sizes
follower_w 10
