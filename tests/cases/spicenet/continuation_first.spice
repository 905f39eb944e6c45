* continuation_first: a continuation line with nothing before it.
+ r1 x y 1k
