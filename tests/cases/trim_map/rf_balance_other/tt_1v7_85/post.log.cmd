post
